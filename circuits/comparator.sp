* ------------------------------------------------------------------------------
* comparator.sp   StrongARM comparator with input swap
* ------------------------------------------------------------------------------

.subckt comparator INP INN CLK SWAP Q VDD VSS

* ==============================================================================
* Input low-pass
* ==============================================================================

* 76 squares, about 20 kohm, into 1 pF here and 1 pF at the latch gates
* for a pole near 4 MHz
XRFP  INP   FP    VSS   rppd         w=1u   l=76u  b=0
XRFN  INN   FN    VSS   rppd         w=1u   l=76u  b=0
XCFP  FP    VSS         cap_cmim     w=26u  l=26u
XCFN  FN    VSS         cap_cmim     w=26u  l=26u

* ==============================================================================
* Input swap
* ==============================================================================

* swap control inverter, sized for the 72 um of switch gate on SWAPB
XMSWN SWAPB SWAP  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMSWP SWAPB SWAP  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1

* straight, SWAP low
* 12u and 24u keep the switches well on at 0.72 V common mode and 1.14 V supply
XMTAN GP    SWAPB FP    VSS  sg13_lv_nmos w=12u  l=0.13u ng=1
XMTAP GP    SWAP  FP    VDD  sg13_lv_pmos w=24u  l=0.13u ng=1
XMTBN GN    SWAPB FN    VSS  sg13_lv_nmos w=12u  l=0.13u ng=1
XMTBP GN    SWAP  FN    VDD  sg13_lv_pmos w=24u  l=0.13u ng=1

* crossed, SWAP high
XMTCN GN    SWAP  FP    VSS  sg13_lv_nmos w=12u  l=0.13u ng=1
XMTCP GN    SWAPB FP    VDD  sg13_lv_pmos w=24u  l=0.13u ng=1
XMTDN GP    SWAP  FN    VSS  sg13_lv_nmos w=12u  l=0.13u ng=1
XMTDP GP    SWAPB FN    VDD  sg13_lv_pmos w=24u  l=0.13u ng=1

* The latch gates carry their own 1 pF. The tail kick is then absorbed here and
* not drawn through the switches, whose mismatch would not reverse with SWAP.
XCGP  GP    VSS         cap_cmim     w=26u  l=26u
XCGN  GN    VSS         cap_cmim     w=26u  l=26u

* ==============================================================================
* StrongARM latch
* ==============================================================================

* clock tail
* 1u by 1u on purpose: a weak tail holds TAIL near 0.35 V, so the pair works
* near moderate inversion and the kick on the gates stays small
XMT   TAIL  CLK   VSS   VSS  sg13_lv_nmos w=1u   l=1u    ng=1

* input pair, 8 um2 each for about 2 mV pair sigma
XMIP  DP    GP    TAIL  VSS  sg13_lv_nmos w=16u  l=0.5u  ng=4
XMIN  DN    GN    TAIL  VSS  sg13_lv_nmos w=16u  l=0.5u  ng=4

* cross-coupled inverters, L 0.5u for matching
XMLP  LP    LN    DP    VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMLN  LN    LP    DN    VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMUP  LP    LN    VDD   VDD  sg13_lv_pmos w=2u   l=0.5u  ng=1
XMUN  LN    LP    VDD   VDD  sg13_lv_pmos w=2u   l=0.5u  ng=1

* precharge while CLK is low
XMRLP LP    CLK   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMRLN LN    CLK   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMRDP DP    CLK   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMRDN DN    CLK   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ==============================================================================
* Output SR latch
* ==============================================================================

* Buffer LP and LN before the latch. A NAND input loads its node with a channel
* that depends on the state held in Q, which gives about 7 mV of hysteresis.
XMHPN HP    LP    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHPP HP    LP    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMHNN HN    LN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHNP HN    LN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMSBN SETB  HP    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSBP SETB  HP    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMRBN RSTB  HN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRBP RSTB  HN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* SETB falls when GP is above GN, which sets Q
XMQP1 Q     SETB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMQP2 Q     QB    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMQN1 Q     SETB  NQ    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMQN2 NQ    QB    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

XMBP1 QB    RSTB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMBP2 QB    Q     VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMBN1 QB    RSTB  NQB   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMBN2 NQB   Q     VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ==============================================================================
* Estimated wire loads, to be removed when the block is drawn
* ==============================================================================

CWFP  FP    VSS   20f
CWFN  FN    VSS   20f
CWGP  GP    VSS   10f
CWGN  GN    VSS   10f
CWLP  LP    VSS   5f
CWLN  LN    VSS   5f
CWCK  CLK   VSS   10f
CWQ   Q     VSS   5f

.ends comparator
