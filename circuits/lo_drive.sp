* ------------------------------------------------------------------------------
* lo_drive.sp   LO buffers into the mixer quad, overlapping phases
* ------------------------------------------------------------------------------

.subckt lo_drive LIP LIN LOP LON LOC VDD VSS

* ==============================================================================
* Phase split
* ==============================================================================

* Both phases come from the LIP edge alone, so the skew between the pins never
* moves a crossing. The anti-phase path is one inverter with extra load
* against two in the in-phase path, matched by ratio so that it tracks the
* corners; a transmission gate in its place was nearly off at mid-rail at
* ss_cold. The quads' commutation duty sits 2.5 to 4 points below the pin's. LOC, the divider's clock, is taken ahead of the overlap stage,
* because LOP is held high through the overlap; the divider counts one of its
* edges, so its polarity does not matter.
XI1N  LOC   LIP   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XI1P  LOC   LIP   VDD   VDD  sg13_lv_pmos w=16u  l=0.13u ng=4
* taper of about three into the NOR inputs
XIPN  SP    LOC   VSS   VSS  sg13_lv_nmos w=12u  l=0.13u ng=2
XIPP  SP    LOC   VDD   VDD  sg13_lv_pmos w=24u  l=0.13u ng=4

XINN  SN    LIP   VSS   VSS  sg13_lv_nmos w=12u  l=0.13u ng=2
XINP  SN    LIP   VDD   VDD  sg13_lv_pmos w=24u  l=0.13u ng=4
* matching load; a MIM capacitor, because a gate load costs simulation time
* in every channel transient
XSL   SN    VSS   cap_cmim w=6u   l=6u

* LIN sees about the input capacitance of LIP and drives nothing
XDL   LIN   VSS   cap_cmim w=7.2u l=7.2u

* ==============================================================================
* Overlap stage
* ==============================================================================

* Cross-coupled NOR gates give predrive lows that never overlap, so the
* inverted outputs overlap high: RN rises, and LON falls, only once RP has
* fallen and LOP is rising. The overlap is about one NOR delay.
XRPA  RP    SP    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XRPB  RP    RN    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XRPC  RPM   RN    VDD   VDD  sg13_lv_pmos w=32u  l=0.13u ng=5
XRPD  RP    SP    RPM   VDD  sg13_lv_pmos w=32u  l=0.13u ng=5

XRNA  RN    SN    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XRNB  RN    RP    VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XRNC  RNM   RP    VDD   VDD  sg13_lv_pmos w=32u  l=0.13u ng=5
XRND  RN    SN    RNM   VDD  sg13_lv_pmos w=32u  l=0.13u ng=5

* ==============================================================================
* Drivers
* ==============================================================================

* each line carries two quad gates (60u x 0.13u), about 0.3 pF with wiring.
* The pull-down is the stronger, so that a falling output leaves the overlap
* fast: both quad switches conduct through the overlap, and their mismatch
* then sets an offset. 20u/40u gave 98 ps above VDD/2 at ss_cold, 32u/28u
* gives 73 ps with the crossing at 0.92 VDD.
XOPN  LOP   RP    VSS   VSS  sg13_lv_nmos w=32u  l=0.13u ng=8
XOPP  LOP   RP    VDD   VDD  sg13_lv_pmos w=28u  l=0.13u ng=7
XONN  LON   RN    VSS   VSS  sg13_lv_nmos w=32u  l=0.13u ng=8
XONP  LON   RN    VDD   VDD  sg13_lv_pmos w=28u  l=0.13u ng=7

* ==============================================================================
* Estimated wire loads, removed when the block is drawn
* ==============================================================================

CWSP  SP    VSS   5f
CWSN  SN    VSS   5f
CWRP  RP    VSS   10f
CWRN  RN    VSS   10f

.ends lo_drive
