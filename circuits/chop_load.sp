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
* W 120u for a low VSG: CMG is also the CMFB amplifier's output, and at ss,
* 1.14 V, 85 C a 60u device left XMA2 in triode and the OTA's CM loop
* positive
XMC1  D1    CMG   VDD   VDD  sg13_lv_pmos w=120u l=1u    ng=12
XMC2  D2    CMG   VDD   VDD  sg13_lv_pmos w=120u l=1u    ng=12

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
* 4 um fingers so that both tails fit one layout row
XMT1  T1    VB    VSS   VSS  sg13_lv_nmos w=80u  l=2u    ng=20
XMT2  T2    VB    VSS   VSS  sg13_lv_nmos w=80u  l=2u    ng=20

* degenerated pair, Gm about 0.045 mS
* RD about 60 kohm sets Gm, gm of each device is about 1.2 mS; it scales
* with the controlled sources' gm to hold the crossover near 1.4 MHz
* L 4u for output resistance: the loop's DC gain holds OP/ON against the OTA's
* own common-mode path through Rf
* 10 um fingers for a one-row common centroid
XMA1  MA    SENSE T1    VSS  sg13_lv_nmos w=80u  l=4u    ng=8
XMA2  CMO   VCM   T2    VSS  sg13_lv_nmos w=80u  l=4u    ng=8
XRD   T1    T2    VSS   rppd w=0.5u l=115u b=0

* mirror load
* same current density as the controlled parts, so MA and CMO sit at the same
* level at tt and the systematic offset stays small
* W 324u follows the 120u controlled parts; at 216u MA sat below CMO and
* XMA1 left saturation with fast NMOS and slow PMOS at 1.14 V and 85 C
XML1  MA    MA    VDD   VDD  sg13_lv_pmos w=324u l=4u    ng=18
XML2  CMO   MA    VDD   VDD  sg13_lv_pmos w=324u l=4u    ng=18

* dominant pole, 16 pF, crossover near 1.4 MHz
* four units, because MIM.g allows at most 5625 um2 a device
XCG1  CMG   VDD   cap_cmim w=52u  l=52u
XCG2  CMG   VDD   cap_cmim w=52u  l=52u
XCG3  CMG   VDD   cap_cmim w=52u  l=52u
XCG4  CMG   VDD   cap_cmim w=52u  l=52u

.ends chop_load
