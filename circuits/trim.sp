* ------------------------------------------------------------------------------
* trim.sp   6-bit R-2R offset trim ladder
* ------------------------------------------------------------------------------

.subckt trim OP ON T0 T1 T2 T3 T4 T5 VDD VSS

* ==============================================================================
* Ladder
* ==============================================================================

* unit R about 20 kohm (75 squares), 22 uA from VDD at VM = 0.63 VDD
* 2R legs are two units in series so every resistor is the same unit
* N5 is VDD itself, the MSB leg hangs from it
XRS4  VDD   N4    VSS   rppd w=1u l=75u b=0
XRS3  N4    N3    VSS   rppd w=1u l=75u b=0
XRS2  N3    N2    VSS   rppd w=1u l=75u b=0
XRS1  N2    N1    VSS   rppd w=1u l=75u b=0
XRS0  N1    N0    VSS   rppd w=1u l=75u b=0

* 2R legs, bit k from node k
XRA5  VDD   M5    VSS   rppd w=1u l=75u b=0
XRB5  M5    L5    VSS   rppd w=1u l=75u b=0
XRA4  N4    M4    VSS   rppd w=1u l=75u b=0
XRB4  M4    L4    VSS   rppd w=1u l=75u b=0
XRA3  N3    M3    VSS   rppd w=1u l=75u b=0
XRB3  M3    L3    VSS   rppd w=1u l=75u b=0
XRA2  N2    M2    VSS   rppd w=1u l=75u b=0
XRB2  M2    L2    VSS   rppd w=1u l=75u b=0
XRA1  N1    M1    VSS   rppd w=1u l=75u b=0
XRB1  M1    L1    VSS   rppd w=1u l=75u b=0
XRA0  N0    M0    VSS   rppd w=1u l=75u b=0
XRB0  M0    L0    VSS   rppd w=1u l=75u b=0

* termination 2R as two 4R halves, one to each output, so it adds no differential current
XRTP1 N0    TP1   VSS   rppd w=1u l=75u b=0
XRTP2 TP1   TP2   VSS   rppd w=1u l=75u b=0
XRTP3 TP2   TP3   VSS   rppd w=1u l=75u b=0
XRTP4 TP3   TP4   VSS   rppd w=1u l=75u b=0
XRTN1 N0    TN1   VSS   rppd w=1u l=75u b=0
XRTN2 TN1   TN2   VSS   rppd w=1u l=75u b=0
XRTN3 TN2   TN3   VSS   rppd w=1u l=75u b=0
XRTN4 TN3   TN4   VSS   rppd w=1u l=75u b=0

* ==============================================================================
* Steering switches at the OP/ON end
* ==============================================================================

* every switch sees the same source near VM, so the legs stay binary
* Ron about 0.6 kohm at ss_cold, 1.5% of a leg and equal in every leg
* bit high steers its leg to OP
XSP5  L5    B5    OP    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSN5  L5    T5    ON    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSP4  L4    B4    OP    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSN4  L4    T4    ON    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSP3  L3    B3    OP    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSN3  L3    T3    ON    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSP2  L2    B2    OP    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSN2  L2    T2    ON    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSP1  L1    B1    OP    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSN1  L1    T1    ON    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSP0  L0    B0    OP    VDD sg13_lv_pmos w=40u l=0.13u ng=8
XSN0  L0    T0    ON    VDD sg13_lv_pmos w=40u l=0.13u ng=8

* termination switches, always on; half width, so each 4R half matches a leg
XSTP  TP4   VSS   OP    VDD sg13_lv_pmos w=20u l=0.13u ng=4
XSTN  TN4   VSS   ON    VDD sg13_lv_pmos w=20u l=0.13u ng=4

* ==============================================================================
* Bit inverters
* ==============================================================================

XIP5  B5    T5    VDD   VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XIN5  B5    T5    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP4  B4    T4    VDD   VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XIN4  B4    T4    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP3  B3    T3    VDD   VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XIN3  B3    T3    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2  B2    T2    VDD   VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XIN2  B2    T2    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP1  B1    T1    VDD   VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XIN1  B1    T1    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP0  B0    T0    VDD   VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XIN0  B0    T0    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ==============================================================================
* Estimated wire loads, removed when the block is drawn
* ==============================================================================

CWOP  OP    VSS   40f
CWON  ON    VSS   40f
CWN4  N4    VSS   10f
CWN3  N3    VSS   10f
CWN2  N2    VSS   10f
CWN1  N1    VSS   10f
CWN0  N0    VSS   10f

.ends trim
