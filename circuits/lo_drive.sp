* ------------------------------------------------------------------------------
* lo_drive.sp   LO buffers into the mixer quad, overlapping phases
* ------------------------------------------------------------------------------

.subckt lo_drive LIP LIN LOP LON LOC VDD VSS

* ==============================================================================
* Input stage
* ==============================================================================

* Two matched inverters, one a pin, locked complementary by cross-coupled
* NMOS, so that both phases follow the crossing of LIP and LIN rather than
* either pin alone. The input devices are drawn at 0.2u. At minimum length the
* PMOS length spread alone moved the duty by about 0.17 % a sigma, and the pin
* skew reached the duty with opposite signs at ss_cold and ff_hot; the longer
* devices cut both to about half. Their width is held by the pin capacitance
* (about 75 fF). The input PMOS is the stronger, so that with both pins low
* both phases sit high rather than at the lock's unstable point.
XIPN  AP    LIP   VSS   VSS  sg13_lv_nmos w=8u    l=0.2u   ng=4
XIPP  AP    LIP   VDD   VDD  sg13_lv_pmos w=27u   l=0.2u   ng=8
XINN  AN    LIN   VSS   VSS  sg13_lv_nmos w=8u    l=0.2u   ng=4
XINP  AN    LIN   VDD   VDD  sg13_lv_pmos w=27u   l=0.2u   ng=8

* lock
* The width sets how the pin skew reaches the duty. With LIN late a wider
* lock raises the duty by about 0.2 % a micron at every corner; ss_cold sits
* above ff_hot by about 0.3 %, and 7.2u centres ss_cold, where the mismatch
* samples run.
XLPN  AP    AN    VSS   VSS  sg13_lv_nmos w=7.2u  l=0.13u  ng=2
XLNN  AN    AP    VSS   VSS  sg13_lv_nmos w=7.2u  l=0.13u  ng=2

* divider clock, and a dummy that loads AN as LOC loads AP
XCPN  LOC   AP    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  ng=1
XCPP  LOC   AP    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  ng=1
XCNN  LOCD  AN    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  ng=1
XCNP  LOCD  AN    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  ng=1

* ==============================================================================
* Overlap stage
* ==============================================================================

* Cross-coupled NOR gates give predrive lows that never overlap, so the
* inverted outputs overlap high. AN is in phase with LIP. The NOR has no
* pull-down on its cross-coupled input: the lock holds AN high whenever RN is
* high, and the lighter RP then settles within its short high pulse.
* A rise of RP or RN that is still settling at the next fall passes the pins'
* duty error on with gain (1.14 at ss_cold with a 12u pull-down and 32u PMOS).
* The wide upper PMOS, gated by the late cross-coupled input, and the 16u
* pull-down bring it to about 1.04.
XRPA  RP    AN    VSS   VSS  sg13_lv_nmos w=16u   l=0.13u  ng=2
XRPC  RPM   RN    VDD   VDD  sg13_lv_pmos w=48u   l=0.13u  ng=6
XRPD  RP    AN    RPM   VDD  sg13_lv_pmos w=28u   l=0.13u  ng=4

XRNA  RN    AP    VSS   VSS  sg13_lv_nmos w=16u   l=0.13u  ng=2
XRNC  RNM   RP    VDD   VDD  sg13_lv_pmos w=48u   l=0.13u  ng=6
XRND  RN    AP    RNM   VDD  sg13_lv_pmos w=28u   l=0.13u  ng=4

* ==============================================================================
* Drivers
* ==============================================================================

* each line carries two quad gates (60u x 0.13u), about 0.3 pF with wiring.
* The pull-down sets the overlap, and with it the crossing. At 20u it gives
* about the overlap that a 32u pull-down gave with the lighter NOR, and it
* loads RP and RN less, which lowers the duty gain above and the current. A
* weaker pull-down lengthens the overlap, in which both quad switches conduct
* and their mismatch sets an offset.
XOPN  LOP   RP    VSS   VSS  sg13_lv_nmos w=20u   l=0.13u  ng=5
XOPP  LOP   RP    VDD   VDD  sg13_lv_pmos w=28u   l=0.13u  ng=7
XONN  LON   RN    VSS   VSS  sg13_lv_nmos w=20u   l=0.13u  ng=5
XONP  LON   RN    VDD   VDD  sg13_lv_pmos w=28u   l=0.13u  ng=7

* ==============================================================================
* Estimated wire loads, removed when the block is drawn
* ==============================================================================

CWAP  AP    VSS   10f
CWAN  AN    VSS   10f
CWRP  RP    VSS   10f
CWRN  RN    VSS   10f
CWLC  LOC   VSS   5f

.ends lo_drive
