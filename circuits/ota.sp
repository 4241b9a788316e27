* ------------------------------------------------------------------------------
* ota.sp   two-stage Miller fully differential OTA
* ------------------------------------------------------------------------------

.subckt ota INP INN OUTP OUTN VCM VB CMO CMG VDD VSS

* ==============================================================================
* Bias
* ==============================================================================

* VB diode, 20 uA at 5 uA/um; every NMOS sink below is a ratio of it at L 1u
XMB    VB    VB    VSS   VSS  sg13_lv_nmos w=4u   l=1u   ng=2

* tail 210 uA, VDSAT 0.16 V at ss_cold
XMT    TAIL  VB    VSS   VSS  sg13_lv_nmos w=42u  l=1u   ng=21

* PMOS reference, 10 uA per output at 0.4 uA/um for a low VDSAT
XMCS   CBP   VB    VSS   VSS  sg13_lv_nmos w=2u   l=1u   ng=1
XMCP   CBP   CBP   VDD   VDD  sg13_lv_pmos w=24u  l=1u   ng=6
XMCQ   CASC  CBP   VDD   VDD  sg13_lv_pmos w=24u  l=1u   ng=6
XMCK   VBC   CBP   VDD   VDD  sg13_lv_pmos w=24u  l=1u   ng=6

* fixed-load gate, 10 uA at the density of XM5
XMPB   PB    PB    VDD   VDD  sg13_lv_pmos w=30u  l=3u   ng=6

* input cascode bias
* The replica current returns into TAIL, so the pair VDS is the 0.16 V drop
* across XRCR (15.5 kohm) and follows the input common mode.
XMCR   CASC  CASC  CREP  VSS  sg13_lv_nmos w=5u   l=0.5u ng=1
XRCR   CREP  TAIL  VSS        rppd w=1u l=60u b=0

* sink cascode bias, 32 kohm lifts VBC to hold the sinks near 0.34 V VDS
XMKR   KREP  KREP  VSS   VSS  sg13_lv_nmos w=2u   l=0.5u ng=1
XRKR   VBC   KREP  VSS        rppd w=1u l=125u b=0

* ==============================================================================
* First stage
* ==============================================================================

* input pair, gm/ID 26 at 100 uA, 60 um2 each for flicker
XM1    S1    INP   TAIL  VSS  sg13_lv_nmos w=200u l=0.3u ng=40
XM2    S2    INN   TAIL  VSS  sg13_lv_nmos w=200u l=0.3u ng=40

* input-gated feed for the fixed loads, 10 uA
* The PB current passes two small devices gated by INP and INN, so the fixed
* loads switch off with the pair. With a plain mirror from VB the TIA can
* latch with the outputs at VSS when the input common mode follows the
* outputs through Rf.
XMPS   SW    VB    VSS   VSS  sg13_lv_nmos w=2u   l=1u   ng=1
XMW1   PB    INP   SW    VSS  sg13_lv_nmos w=4u   l=0.3u ng=1
XMW2   PB    INN   SW    VSS  sg13_lv_nmos w=4u   l=0.3u ng=1

* start-up pull-down, 2 uA, turns the second stage on while the pair is off
XMU1   D1    VB    VSS   VSS  sg13_lv_nmos w=0.4u l=1u   ng=1
XMU2   D2    VB    VSS   VSS  sg13_lv_nmos w=0.4u l=1u   ng=1

* cascodes, 1.7 uA/um for VDSAT 0.13 V
XM3    D1    CASC  S1    VSS  sg13_lv_nmos w=60u  l=0.5u ng=12
XM4    D2    CASC  S2    VSS  sg13_lv_nmos w=60u  l=0.5u ng=12

* loads, 62 uA fixed at L 3u for ro
* Only XM5C and XM6C hang on CMG. The fixed part keeps CMG light, which holds
* the CMO pole above 30 MHz. XM5 width sets the output common-mode error.
XM5    D1    PB    VDD   VDD  sg13_lv_pmos w=190u l=3u   ng=38
XM6    D2    PB    VDD   VDD  sg13_lv_pmos w=190u l=3u   ng=38

* loads, 38 uA from the common-mode loop, twice the CMO diode
XM5C   D1    CMG   VDD   VDD  sg13_lv_pmos w=80u  l=1u   ng=16
XM6C   D2    CMG   VDD   VDD  sg13_lv_pmos w=80u  l=1u   ng=16

* positive feedback
* The cross-coupled pair cancels about a sixth of the first-stage output
* conductance at ss_cold and a tenth at ff_hot. Enlarge it with care, because
* the differential load would turn negative first at ss_cold.
XMX1   D1    D2    VDD   VDD  sg13_lv_pmos w=0.3u l=0.4u ng=1
XMX2   D2    D1    VDD   VDD  sg13_lv_pmos w=0.3u l=0.4u ng=1

* ==============================================================================
* Second stage
* ==============================================================================

* 405 uA at gm/ID 21; wide for a low VSG, which is the headroom of D1 and D2
XM7    OUTP  D1    VDD   VDD  sg13_lv_pmos w=900u l=0.3u ng=180
XM8    OUTN  D2    VDD   VDD  sg13_lv_pmos w=900u l=0.3u ng=180

* cascoded sinks, the output sees Rf rather than the NMOS ro
XM9    K1    VB    VSS   VSS  sg13_lv_nmos w=84u  l=1u   ng=42
XM9C   OUTP  VBC   K1    VSS  sg13_lv_nmos w=80u  l=0.5u ng=16
XM10   K2    VB    VSS   VSS  sg13_lv_nmos w=84u  l=1u   ng=42
XM10C  OUTN  VBC   K2    VSS  sg13_lv_nmos w=80u  l=0.5u ng=16

* Miller compensation, 4.1 pF and 360 ohm
XRZ1   D1    Z1    VSS        rppd w=2u l=2.5u b=0
XRZ2   D2    Z2    VSS        rppd w=2u l=2.5u b=0
XCC1   Z1    OUTP  cap_cmim w=52u l=52u
XCC2   Z2    OUTN  cap_cmim w=52u l=52u

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* sense, 77 kohm per side against the 2.2 kohm feedback resistors
XRS1   OUTP  SENSE VSS        rppd w=0.5u l=152u b=0
XRS2   OUTN  SENSE VSS        rppd w=0.5u l=152u b=0
XCS1   OUTP  SENSE cap_cmim w=8u l=8u
XCS2   OUTN  SENSE cap_cmim w=8u l=8u

* amplifier, diode loads keep CMO low impedance
XM11   CMO   SENSE CTAIL VSS  sg13_lv_nmos w=6u   l=0.5u ng=2
XM12   CMR   VCM   CTAIL VSS  sg13_lv_nmos w=6u   l=0.5u ng=2
XM13   CMO   CMO   VDD   VDD  sg13_lv_pmos w=40u  l=1u   ng=8
XM14   CMR   CMR   VDD   VDD  sg13_lv_pmos w=40u  l=1u   ng=8
XM15   CTAIL VB    VSS   VSS  sg13_lv_nmos w=8u   l=1u   ng=4

.ends ota
