* ------------------------------------------------------------------------------
* bias.sp   reference mirror tree and common-mode divider
* ------------------------------------------------------------------------------

.subckt bias IBIAS VBMIX VBLOAD VBOTA VCM VDD VSS

* reference input
* 20 uA in; L 2u keeps VGS near 0.45 V and the mirror out of the short-channel roll-off
XMN0  IBIAS IBIAS VSS   VSS sg13_lv_nmos w=8u  l=2u ng=2
XMN1  PD    IBIAS VSS   VSS sg13_lv_nmos w=8u  l=2u ng=2

* PMOS mirror, 20 uA into each block's own diode
* L 2u for output resistance, VSD stays above 0.5 V at every block's VB
XMP0  PD    PD    VDD   VDD sg13_lv_pmos w=16u l=2u ng=4
XMP1  VBMIX PD    VDD   VDD sg13_lv_pmos w=16u l=2u ng=4
XMP2  VBLOAD PD   VDD   VDD sg13_lv_pmos w=16u l=2u ng=4
XMP3  VBOTA PD    VDD   VDD sg13_lv_pmos w=16u l=2u ng=4

* common-mode divider, VCM = 0.63 VDD
* 100 squares, about 26 kohm and 45 uA; equal widths so the heads track
XRT   VDD   VCM   VSS   rppd w=1u l=37u b=0
XRB   VCM   VSS   VSS   rppd w=1u l=63u b=0
XCV   VCM   VSS   cap_cmim w=40u l=40u

* estimated wire loads, removed when the block is drawn
CW1   VCM   VSS   50f
CW2   PD    VSS   20f

.ends bias
