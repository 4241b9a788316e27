* ------------------------------------------------------------------------------
* chop_load.sp   chopped PMOS common-mode load with CMFB
* ------------------------------------------------------------------------------

.subckt chop_load OP ON CHP CHN VCM VB CMO CMG VDD VSS

* ==============================================================================
* Bias
* ==============================================================================

* reference diode, 20 uA in
* L 2u for output resistance, which the short devices lack because of the halo
XMB0  VB    VB    VSS   VSS  sg13_lv_nmos w=16u  l=2u    ng=8

* 45 uA into the PMOS diode
* the mirror runs 6 % high at ff_hot and 6 % low at ss_cold (drain at PG, not
* at VB), and the controlled parts make up the difference
XMB1  PG    VB    VSS   VSS  sg13_lv_nmos w=34u  l=2u    ng=17
XMP0  PG    PG    VDD   VDD  sg13_lv_pmos w=10u  l=1u    ng=1

* ==============================================================================
* Current sources
* ==============================================================================

* fixed parts, 20:1 from the PMOS diode, about 0.89 mA each
* L 1u and 200 um2 of gate for 1/f noise, VSD - VSDAT 0.12 V at ss_cold
XMS1  D1    PG    VDD   VDD  sg13_lv_pmos w=200u l=1u    ng=20
XMS2  D2    PG    VDD   VDD  sg13_lv_pmos w=200u l=1u    ng=20

* controlled parts, 0.06 to 0.16 mA over the corners
* W 60u so that CMG sits at mid-supply and delivers 1.2 mA fully on at ss_cold
XMC1  D1    CMG   VDD   VDD  sg13_lv_pmos w=60u  l=1u    ng=6
XMC2  D2    CMG   VDD   VDD  sg13_lv_pmos w=60u  l=1u    ng=6

* ==============================================================================
* Chopper quad
* ==============================================================================

* CHP high routes D1 to OP and D2 to ON, CHN high routes D1 to ON and D2 to OP
* Each well is tied to its own D node to remove the body effect. The on-switch
* drop is 54 mV at 1 mA at ss_cold.
XMW1  OP    CHN   D1    D1   sg13_lv_pmos w=128u l=0.13u ng=16
XMW2  ON    CHP   D1    D1   sg13_lv_pmos w=128u l=0.13u ng=16
XMW3  ON    CHN   D2    D2   sg13_lv_pmos w=128u l=0.13u ng=16
XMW4  OP    CHP   D2    D2   sg13_lv_pmos w=128u l=0.13u ng=16

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* sense divider, about 53 kohm each
XRS1  OP    SENSE VSS   rppd w=0.5u l=100u b=0
XRS2  ON    SENSE VSS   rppd w=0.5u l=100u b=0

* split tails, 0.1 mA each
XMT1  T1    VB    VSS   VSS  sg13_lv_nmos w=80u  l=2u    ng=40
XMT2  T2    VB    VSS   VSS  sg13_lv_nmos w=80u  l=2u    ng=40

* degenerated pair, Gm about 0.09 mS
* RD about 30 kohm sets Gm, gm of each device is about 1.2 mS
* L 4u for output resistance: the loop's DC gain holds OP/ON against the OTA's
* own common-mode path through Rf
XMA1  MA    SENSE T1    VSS  sg13_lv_nmos w=80u  l=4u    ng=16
XMA2  CMO   VCM   T2    VSS  sg13_lv_nmos w=80u  l=4u    ng=16
XRD   T1    T2    VSS   rppd w=0.5u l=56u b=0

* mirror load
* same current density as the controlled parts, so MA and CMO sit at the same
* level at tt and the systematic offset stays small
XML1  MA    MA    VDD   VDD  sg13_lv_pmos w=216u l=4u    ng=24
XML2  CMO   MA    VDD   VDD  sg13_lv_pmos w=216u l=4u    ng=24

* dominant pole, 16 pF, crossover near 1.4 MHz
XCG   CMG   VDD   cap_cmim w=104u l=104u

* ==============================================================================
* Estimated wire loads, to be removed when the block is drawn
* ==============================================================================

CW1   D1    VSS   20f
CW2   D2    VSS   20f
CW3   OP    VSS   50f
CW4   ON    VSS   50f
CW5   SENSE VSS   10f
CW6   CMG   VSS   20f

.ends chop_load
