* ------------------------------------------------------------------------------
* chop_drive.sp   chopper gate driver with divide-by-16
* ------------------------------------------------------------------------------

.subckt chop_drive CIP CIN CHSEL LOC CHP CHN VDD VSS

* ==============================================================================
* Mode select
* ==============================================================================

* VSSD is the divider ground. It is pulled to VDD in pin mode, so every divider
* node settles at VDD, no divider current flows and D4 keeps the select gate
* open for CIP.
XMSN  VSSD  CHSEL VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XMSP  VSSD  CHSEL VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* CIN dummy, about the 17 fF of the CIP gates
XCD   CIN   VSS   cap_cmim w=3.3u l=3.4u

* ==============================================================================
* Divide-by-16
* ==============================================================================

* Four E-TSPC toggle stages, each clocked by the D output of the one before and
* toggling on its falling edge. The stages are ratioed: N at E and D must beat
* the PMOS, and the PMOS at F must beat N. With F near mid-rail while its clock
* is high, the last stage double-toggled at ff_hot, so the F pull-downs are
* kept at 0.2u to 0.3u.

* first stage, 1.96 GHz
XM1A  E1    F1    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XM1B  E1    LOC   VSSD  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM1C  D1    LOC   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XM1D  D1    E1    VSSD  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XM1E  F1    D1    VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM1F  F1    LOC   VSSD  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* narrow devices to limit the ratioed current
XM2A  E2    F2    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2B  E2    D1    VSSD  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2C  D2    D1    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2D  D2    E2    VSSD  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM2E  F2    D2    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XM2F  F2    D1    VSSD  VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1

XM3A  E3    F3    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3B  E3    D2    VSSD  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3C  D3    D2    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3D  D3    E3    VSSD  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM3E  F3    D3    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XM3F  F3    D2    VSSD  VSS  sg13_lv_nmos w=0.2u l=0.13u ng=1

* D4 drives the select gate and stays at its ratioed low for a whole half
* period. The 6u pull-down keeps that low near VSS, because a higher low
* slowed S by a corner-dependent amount and moved the chopper duty.
XM4A  E4    F4    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XM4B  E4    D3    VSSD  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM4C  D4    D3    VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM4D  D4    E4    VSSD  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1
XM4E  F4    D4    VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
XM4F  F4    D3    VSSD  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* ==============================================================================
* Source select
* ==============================================================================

* S = NOT CIP in pin mode and NOT D4 in divider mode. The CIP pull-down
* conducts only with D4 high, when S is low anyway, so CIP cannot move S in
* divider mode.
XMAN1 S     D4    SM    VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XMAN2 SM    CIP   VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XMAN3 SM    CHSEL VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XMAP1 S     D4    VDD   VDD  sg13_lv_pmos w=6u   l=0.13u ng=1
XMAP2 S     CIP   SP    VDD  sg13_lv_pmos w=8u   l=0.13u ng=1
XMAP3 SP    CHSEL VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=1

* ==============================================================================
* Output drivers
* ==============================================================================

* CHN runs one inverter behind CHP. The CHP pull-up is gated by CHN, so CHP
* can turn its switches off only after CHN has turned the others on. At the
* other edge the SB inverter delays CHN by as much, and the low-threshold CHN
* inverter rises late.
XMIN  SB    S     VSS   VSS  sg13_lv_nmos w=3.5u l=0.13u ng=1
XMIP  SB    S     VDD   VDD  sg13_lv_pmos w=6u   l=0.13u ng=1

* each line carries two 128u switch gates, 0.22 to 0.35 pF, and 40 fF of wire
XMON  CHN   SB    VSS   VSS  sg13_lv_nmos w=16u  l=0.13u ng=4
XMOP  CHN   SB    VDD   VDD  sg13_lv_pmos w=16u  l=0.13u ng=4

* wide series pull-up, so CHP rises soon after CHN has fallen and the lines
* cross near 0.15 VDD
XMPN  CHP   S     VSS   VSS  sg13_lv_nmos w=16u  l=0.13u ng=4
XMPP1 CHPM  S     VDD   VDD  sg13_lv_pmos w=56u  l=0.13u ng=7
XMPP2 CHP   CHN   CHPM  VDD  sg13_lv_pmos w=80u  l=0.13u ng=10

.ends chop_drive
