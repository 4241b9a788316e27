* ------------------------------------------------------------------------------
* mixer.sp   double-balanced Gilbert mixer, NMOS
* ------------------------------------------------------------------------------

.subckt mixer RFP RFN LOP LON OP ON VB VDD VSS

* ==============================================================================
* Bias
* ==============================================================================

* tail reference, 20 uA in; 1/100 of the tail
XMTR  VB    VB    VSS   VSS sg13_lv_nmos w=8u   l=1u   ng=1

* 20 uA into the gate-bias replica through a PMOS mirror
XMRN  PR    VB    VSS   VSS sg13_lv_nmos w=8u   l=1u   ng=1
XMRP  PR    PR    VDD   VDD sg13_lv_pmos w=4u   l=1u   ng=1
XMRQ  VG    PR    VDD   VDD sg13_lv_pmos w=4u   l=1u   ng=1

* replica of one pair device at 1/50 of its current, standing on 0.22 V
* so the tail drain sits near 0.22 V whatever the corner
XMRG  VG    VG    RS    VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
XRRS  RS    VSS   VSS   rppd w=1u l=42u b=0

* ==============================================================================
* RF input
* ==============================================================================

* 2 pF is 40 ohm at 1.96 GHz; 5 kohm bias feed, 16 MHz high-pass
XCCP  RFP   GP    cap_cmim w=36u l=36u
XCCN  RFN   GN    cap_cmim w=36u l=36u
XRGP  VG    GP    VSS   rppd w=1u l=19u b=0
XRGN  VG    GN    VSS   rppd w=1u l=19u b=0

* ==============================================================================
* Transconductor
* ==============================================================================

* gm 13 mS at 1 mA, gm/ID about 13; L 0.2u keeps VTH low
XMG1  SP    GP    TL    VSS sg13_lv_nmos w=125u l=0.2u ng=25
XMG2  SN    GN    TL    VSS sg13_lv_nmos w=125u l=0.2u ng=25

* 2 mA tail, VDSAT near 0.12 V for 0.22 V of drain; L 1u for the mirror ratio
XMT   TL    VB    VSS   VSS sg13_lv_nmos w=848u l=1u   ng=106

* ==============================================================================
* Switching quad
* ==============================================================================

* driven rail to rail; source near 0.45 V at ss_cold
* RFP high with LOP high draws from ON, so the channel is non-inverting
XMQ1  ON    LOP   SP    VSS sg13_lv_nmos w=60u  l=0.13u ng=12
XMQ2  OP    LON   SP    VSS sg13_lv_nmos w=60u  l=0.13u ng=12
XMQ3  OP    LOP   SN    VSS sg13_lv_nmos w=60u  l=0.13u ng=12
XMQ4  ON    LON   SN    VSS sg13_lv_nmos w=60u  l=0.13u ng=12

* ==============================================================================
* Output capacitor
* ==============================================================================

* 5 pF differential, carries the LO harmonics and chopper ripple
XCO   OP    ON    cap_cmim w=58u l=58u

* ==============================================================================
* Estimated wire loads, removed when the block is drawn
* ==============================================================================

CWOP  OP    VSS   60f
CWON  ON    VSS   60f
CWSP  SP    VSS   20f
CWSN  SN    VSS   20f
CWTL  TL    VSS   30f
CWLP  LOP   VSS   40f
CWLN  LON   VSS   40f

.ends mixer
