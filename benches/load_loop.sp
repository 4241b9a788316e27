* load_loop.sp   chopped load common-mode loop by double injection, chopper held

* supply, load bias and common-mode reference
* VCM comes through the Thevenin resistance of the bias divider
Vdd   VDD   0     {vdd}
Ivb   0     VB    20u
Rvb   VB    0     1meg
Cvb   VB    0     1p
Vvcm  VCMS  0     {0.63*vdd}
Rvcm  VCMS  VCM   6k

* chopper held with CHP high
Vchp  CHPS  0     {vdd}
Vchn  CHNS  0     0
Rchp  CHPS  CHP   100
Rchn  CHNS  CHN   100

* mixer side: the DC current of its tail mirror, 100:1 from its own 20 uA with
* the drain at 0.22 V as in circuits/mixer.sp, half drawn from each output
Imr   0     MR    20u
XMTR  MR    MR    0     0     sg13_lv_nmos w=8u   l=1u ng=1
XMT   TL    MR    0     0     sg13_lv_nmos w=848u l=1u ng=106
Vtl   TL    0     0.22
Fmp   OP    0     Vtl   -0.5
Fmn   ON    0     Vtl   -0.5

* mixer output resistance and capacitor; the resistors end on the held common
* mode, so they carry no DC current
Rmp   OP    OUT   20k
Rmn   ON    OUT   20k
XCO   OP    ON    cap_cmim w=58u l=58u

* TIA input: Rf and Cf from each output to the OTA outputs, whose common mode
* the OTA holds at 0.63 VDD
Vout  OUT   0     {0.63*vdd}
XRFP  OUT   OP    0     rppd w=2u l=17u b=0
XRFN  OUT   ON    0     rppd w=2u l=17u b=0
XCFP1 OUT   OP    cap_cmim w=55u l=55u
XCFP2 OUT   OP    cap_cmim w=55u l=55u
XCFP3 OUT   OP    cap_cmim w=55u l=55u
XCFP4 OUT   OP    cap_cmim w=55u l=55u
XCFN1 OUT   ON    cap_cmim w=55u l=55u
XCFN2 OUT   ON    cap_cmim w=55u l=55u
XCFN3 OUT   ON    cap_cmim w=55u l=55u
XCFN4 OUT   ON    cap_cmim w=55u l=55u

* break between the CMFB output (CMO) and the gates that it drives (CMG)
Xdut  OP    ON    CHP   CHN   VCM   VB    CMO   CMG   VDD   0     chop_load
Vlb   CMG   CMO   dc 0 ac 0
Ilb   0     CMG   dc 0 ac 0

.nodeset v(op)={0.63*vdd} v(on)={0.63*vdd} v(vcm)={0.63*vdd}

.control
set num_threads=1
op

* voltage injection
alter vlb acmag = 1
ac dec 20 10 1g
let load_tv = -v(cmo)/v(cmg)
wrdata load_tv.dat load_tv
alter vlb acmag = 0

* current injection
alter ilb acmag = 1
ac dec 20 10 1g
let load_ti = i(vlb)/(1 - i(vlb))
wrdata load_ti.dat load_ti
.endc
.end
