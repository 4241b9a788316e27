* startup.sp   supply ramp from zero, chopper running, LO held
.include ../circuits/tia.sp
.include ../circuits/channel.sp
.param tramp=1u tchop={16/1.96e9}

* supply ramp and reference, IBIAS on from the start
Vdd   VDD   0     pwl(0 0 {tramp} {vdd})
Iib   0     IBS   20u
Rib   IBS   0     1meg
Cib   IBS   0     1p

* LO held; chopper running from the start, 100 ps edges through 100 ohm
Vlop  LOPS  0     pwl(0 0 {tramp} {vdd})
Vlon  LONS  0     0
Rlop  LOPS  LOP   50
Rlon  LONS  LON   50
Vchp  CHPS  0     pulse(0 {vdd} 0 100p 100p {tchop/2-100p} {tchop})
Vchn  CHNS  0     pulse({vdd} 0 0 100p 100p {tchop/2-100p} {tchop})
Rchp  CHPS  CHP   100
Rchn  CHNS  CHN   100

* RF source at rest, trim at mid-scale, comparator idle
Vrfp  RFPS  0     0
Vrfn  RFNS  0     0
Rrfp  RFPS  RFP   50
Rrfn  RFNS  RFN   50
Vt0   T0    0     0
Vt1   T1    0     0
Vt2   T2    0     0
Vt3   T3    0     0
Vt4   T4    0     0
Vt5   T5    0     pwl(0 0 {tramp} {vdd})
Vclk  CMPCLK 0    0
Vswp  SWAP  0     0

Clp   OUTP  0     1p
Cln   OUTN  0     1p
Cq    CMPQ  0     10f

Xdut  RFP RFN LOP LON CHP CHN T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ OUTP OUTN LCM LCM OCM OCM VDD 0 channel_open

.save v(xdut.op) v(xdut.on) v(outp) v(outn) v(xdut.vcm) v(lcm) v(ocm) v(vdd)

.control
* no step ceiling below 1 ns; the chopper edges are breakpoints of their own
tran 1p 4u 0 1n
let cm_in = (v(xdut.op) + v(xdut.on))/2
let cm_out = (v(outp) + v(outn))/2
let vcm = v(xdut.vcm)
let load_cmg = v(lcm)
let ota_cmg = v(ocm)
wrdata startup.dat cm_in cm_out vcm load_cmg ota_cmg
rusage trantime
.endc
.end
