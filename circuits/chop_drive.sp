* ------------------------------------------------------------------------------
* chop_drive.sp   chopper gate driver with divide-by-16
* ------------------------------------------------------------------------------

.subckt chop_drive CIP CIN CHSEL LOC CHP CHN VDD VSS

* ==============================================================================
* Mode select
* ==============================================================================

* SELB is also the divider ground. In pin mode it sits at VDD, so no divider
* current flows and the reset pull-ups below meet no pull-down.
XSBN  SELB  CHSEL VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XSBP  SELB  CHSEL VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XSLN  SEL   SELB  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XSLP  SEL   SELB  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* clock gate, CK = not LOC in divider mode and held high in pin mode.
* Without it LOC kicked the first stage's nodes by 80 mV through the gate
* overlap while the divider was held.
XKN1  CK    SEL   KM    VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XKN2  KM    LOC   VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XKP1  CK    LOC   VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XKP2  CK    SEL   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ==============================================================================
* Divide-by-16
* ==============================================================================

* Four E-TSPC toggle stages, each clocked by the D output of the one before and
* toggling on its falling edge. The stages are ratioed: N at E and D must beat
* the PMOS, and the PMOS at F must beat N. The F pull-downs stay at 0.15u to
* 0.3u, because a stronger one left F near mid-rail while its clock was high
* and the stage double-toggled at ff_hot. Most of the divider current is the
* ratioed fight, so stages 2 to 4 are as narrow as their timing allows.

* first stage, 1.96 GHz
XM1A  E1    F1    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM1B  E1    CK    SELB  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XM1C  D1    CK    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM1D  D1    E1    SELB  VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XM1E  F1    D1    VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XM1F  F1    CK    SELB  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1

XM2A  E2    F2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM2B  E2    D1    SELB  VSS  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XM2C  D2    D1    VDD   VDD  sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM2D  D2    E2    SELB  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XM2E  F2    D2    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM2F  F2    D1    SELB  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

XM3A  E3    F3    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XM3B  E3    D2    SELB  VSS  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XM3C  D3    D2    VDD   VDD  sg13_lv_pmos w=0.2u  l=0.13u ng=1
XM3D  D3    E3    SELB  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XM3E  F3    D3    VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XM3F  F3    D2    SELB  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* XM4C sets the chopper duty in divider mode. D4 rises through it late enough
* to match the delay of the DB gate on the other side, and 0.2u more or less
* moves the duty by about half a point.
XM4A  E4    F4    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XM4B  E4    D3    SELB  VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XM4C  D4    D3    VDD   VDD  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XM4D  D4    E4    SELB  VSS  sg13_lv_nmos w=3u    l=0.13u ng=1
XM4E  F4    D4    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1
XM4F  F4    D3    SELB  VSS  sg13_lv_nmos w=0.2u  l=0.13u ng=1

* reset, every node to VDD in pin mode
XR1E  E1    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR1D  D1    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR1F  F1    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR2E  E2    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR2D  D2    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR2F  F2    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR3E  E3    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR3D  D3    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR3F  F3    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR4E  E4    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR4D  D4    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XR4F  F4    SEL   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* DB = not D4, held high in pin mode like D4, so that both select gates see
* the same divider input there
XCBA  DB    SEL   DBM   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1
XCBB  DBM   D4    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XCBC  DB    D4    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XCBD  DB    SEL   VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ==============================================================================
* Source select
* ==============================================================================

* Two identical AOI22 gates, SA = not (CIP or D4) and SB = not (CIN or DB)
* as CHSEL picks. In pin mode the divider branch is cut off in both networks.
XAN1  SA    CIP   AN1   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XAN2  AN1   SELB  VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XAN3  SA    SEL   AN3   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XAN4  AN3   D4    VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XAP1  AP    CIP   VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2
XAP2  AP    SELB  VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
XAP3  SA    D4    AP    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XAP4  SA    SEL   AP    VDD  sg13_lv_pmos w=12u  l=0.13u ng=2

XBN1  SB    CIN   BN1   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XBN2  BN1   SELB  VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2
XBN3  SB    SEL   BN3   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XBN4  BN3   DB    VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XBP1  BP    CIN   VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2
XBP2  BP    SELB  VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=1
XBP3  SB    DB    BP    VDD  sg13_lv_pmos w=3u   l=0.13u ng=1
XBP4  SB    SEL   BP    VDD  sg13_lv_pmos w=12u  l=0.13u ng=2

* ==============================================================================
* Overlap stage and drivers
* ==============================================================================

* Cross-coupled NAND gates: the input that falls sets its side high, and the
* other side falls only after that, so the inverted outputs overlap low. Each
* output edge is started by one pin's rising edge, so CIN's skew over the
* period (10 ps, 0.12 %) goes into the chopper duty. A weak cross-coupled pair
* on SA and SB took off only a quarter of it for 3 uA and was left out.
XXAN1 XA    XB    XAM   VSS  sg13_lv_nmos w=12u  l=0.13u ng=2
XXAN2 XAM   SA    VSS   VSS  sg13_lv_nmos w=12u  l=0.13u ng=2
XXAP1 XA    SA    VDD   VDD  sg13_lv_pmos w=10u  l=0.13u ng=2
XXAP2 XA    XB    VDD   VDD  sg13_lv_pmos w=10u  l=0.13u ng=2

XXBN1 XB    XA    XBM   VSS  sg13_lv_nmos w=12u  l=0.13u ng=2
XXBN2 XBM   SB    VSS   VSS  sg13_lv_nmos w=12u  l=0.13u ng=2
XXBP1 XB    SB    VDD   VDD  sg13_lv_pmos w=10u  l=0.13u ng=2
XXBP2 XB    XA    VDD   VDD  sg13_lv_pmos w=10u  l=0.13u ng=2

* Each line carries two 128u switch gates, 0.22 to 0.35 pF, and 40 fF of wire.
* The CIP side drives CHN, so CHP follows CIP. The NAND delay between the
* sides sets the overlap, and with these sizes the lines cross near 0.17 VDD.
XDAN  CHN   XA    VSS   VSS  sg13_lv_nmos w=12u  l=0.13u ng=3
XDAP  CHN   XA    VDD   VDD  sg13_lv_pmos w=24u  l=0.13u ng=6
XDBN  CHP   XB    VSS   VSS  sg13_lv_nmos w=12u  l=0.13u ng=3
XDBP  CHP   XB    VDD   VDD  sg13_lv_pmos w=24u  l=0.13u ng=6

* ==============================================================================
* Estimated wire loads, removed when the block is drawn
* ==============================================================================

CWLOC LOC   VSS   5f
CWCK  CK    VSS   2f
CWE1  E1    VSS   1f
CWD1  D1    VSS   2f
CWF1  F1    VSS   1f
CWE2  E2    VSS   1f
CWD2  D2    VSS   2f
CWF2  F2    VSS   1f
CWE3  E3    VSS   1f
CWD3  D3    VSS   2f
CWF3  F3    VSS   1f
CWE4  E4    VSS   1f
CWD4  D4    VSS   3f
CWF4  F4    VSS   1f
CWDB  DB    VSS   3f
CWSA  SA    VSS   5f
CWSB  SB    VSS   5f
CWXA  XA    VSS   5f
CWXB  XB    VSS   5f

.ends chop_drive
