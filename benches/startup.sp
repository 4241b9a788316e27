* startup.sp   supply ramp from zero, chopper running, LO held
.include ../circuits/tia.sp
.include ../circuits/channel.sp
.param tramp=1u tchop={16/1.96e9}

* supply ramp and reference, IBIAS on from the start
Vdd   VDD   0     pwl(0 0 {tramp} {vdd})
Vddc  VDD   VDDC  0
Iib   0     IBS   20u
Rib   IBS   0     1meg
Cib   IBS   0     1p

* LO held; chopper running from the start through its pins, 100 ps edges
* through 100 ohm, CIP high for 51% of the period and CIN 10 ps late
Vlip  LIPS  0     pwl(0 0 {tramp} {vdd})
Vlin  LINS  0     0
Rlip  LIPS  LIP   50
Rlin  LINS  LIN   50
Vcip  CIPS  0     pulse(0 {vdd} 0 100p 100p {0.51*tchop-100p} {tchop})
Vcin  CINS  0     pulse({vdd} 0 10p 100p 100p {0.51*tchop-100p} {tchop})
Rcip  CIPS  CIP   100
Rcin  CINS  CIN   100
Vsel  CHSEL 0     0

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

Xdut  RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ OUTP OUTN LCM LCM OCM OCM VDD VDDC 0 channel_open

.save v(xdut.op) v(xdut.on) v(outp) v(outn) v(xdut.vcm) v(lcm) v(ocm) v(vdd)

.control
* The run stops at checkpoints from 2.4 us and ends at the first one at which
* every common-mode node has stayed within 10 mV of its last chopper-period
* mean for 1.2 us, raw values and not the post's running means, so that an
* early end always leaves the post a settled record of 1 us. Else it goes on
* to 4 us. The chopper edges are breakpoints of their own, so there is no
* step ceiling below 1 ns.
set done = 0
stop when time > 2.4u
tran 1p 4u 0 1n
* settled by 2.4 us
let cm_in = (v(xdut.op) + v(xdut.on))/2
let cm_out = (v(outp) + v(outn))/2
let vcm = v(xdut.vcm)
let load_cmg = v(lcm)
let ota_cmg = v(ocm)
let spread = 0
meas tran fin_cm_in avg cm_in from=2.391837e-06 to=2.400000e-06
meas tran hi_cm_in max cm_in from=1.200000e-06 to=2.400000e-06
meas tran lo_cm_in min cm_in from=1.200000e-06 to=2.400000e-06
if hi_cm_in - fin_cm_in gt spread
  let spread = hi_cm_in - fin_cm_in
end
if fin_cm_in - lo_cm_in gt spread
  let spread = fin_cm_in - lo_cm_in
end
meas tran fin_cm_out avg cm_out from=2.391837e-06 to=2.400000e-06
meas tran hi_cm_out max cm_out from=1.200000e-06 to=2.400000e-06
meas tran lo_cm_out min cm_out from=1.200000e-06 to=2.400000e-06
if hi_cm_out - fin_cm_out gt spread
  let spread = hi_cm_out - fin_cm_out
end
if fin_cm_out - lo_cm_out gt spread
  let spread = fin_cm_out - lo_cm_out
end
meas tran fin_vcm avg vcm from=2.391837e-06 to=2.400000e-06
meas tran hi_vcm max vcm from=1.200000e-06 to=2.400000e-06
meas tran lo_vcm min vcm from=1.200000e-06 to=2.400000e-06
if hi_vcm - fin_vcm gt spread
  let spread = hi_vcm - fin_vcm
end
if fin_vcm - lo_vcm gt spread
  let spread = fin_vcm - lo_vcm
end
meas tran fin_load_cmg avg load_cmg from=2.391837e-06 to=2.400000e-06
meas tran hi_load_cmg max load_cmg from=1.200000e-06 to=2.400000e-06
meas tran lo_load_cmg min load_cmg from=1.200000e-06 to=2.400000e-06
if hi_load_cmg - fin_load_cmg gt spread
  let spread = hi_load_cmg - fin_load_cmg
end
if fin_load_cmg - lo_load_cmg gt spread
  let spread = fin_load_cmg - lo_load_cmg
end
meas tran fin_ota_cmg avg ota_cmg from=2.391837e-06 to=2.400000e-06
meas tran hi_ota_cmg max ota_cmg from=1.200000e-06 to=2.400000e-06
meas tran lo_ota_cmg min ota_cmg from=1.200000e-06 to=2.400000e-06
if hi_ota_cmg - fin_ota_cmg gt spread
  let spread = hi_ota_cmg - fin_ota_cmg
end
if fin_ota_cmg - lo_ota_cmg gt spread
  let spread = fin_ota_cmg - lo_ota_cmg
end
if spread lt 0.01
  set done = 1
end
if $done eq 0
  delete all
  stop when time > 2.8u
  resume
  * settled by 2.8 us
  let cm_in = (v(xdut.op) + v(xdut.on))/2
  let cm_out = (v(outp) + v(outn))/2
  let vcm = v(xdut.vcm)
  let load_cmg = v(lcm)
  let ota_cmg = v(ocm)
  let spread = 0
  meas tran fin_cm_in avg cm_in from=2.791837e-06 to=2.800000e-06
  meas tran hi_cm_in max cm_in from=1.600000e-06 to=2.800000e-06
  meas tran lo_cm_in min cm_in from=1.600000e-06 to=2.800000e-06
  if hi_cm_in - fin_cm_in gt spread
    let spread = hi_cm_in - fin_cm_in
  end
  if fin_cm_in - lo_cm_in gt spread
    let spread = fin_cm_in - lo_cm_in
  end
  meas tran fin_cm_out avg cm_out from=2.791837e-06 to=2.800000e-06
  meas tran hi_cm_out max cm_out from=1.600000e-06 to=2.800000e-06
  meas tran lo_cm_out min cm_out from=1.600000e-06 to=2.800000e-06
  if hi_cm_out - fin_cm_out gt spread
    let spread = hi_cm_out - fin_cm_out
  end
  if fin_cm_out - lo_cm_out gt spread
    let spread = fin_cm_out - lo_cm_out
  end
  meas tran fin_vcm avg vcm from=2.791837e-06 to=2.800000e-06
  meas tran hi_vcm max vcm from=1.600000e-06 to=2.800000e-06
  meas tran lo_vcm min vcm from=1.600000e-06 to=2.800000e-06
  if hi_vcm - fin_vcm gt spread
    let spread = hi_vcm - fin_vcm
  end
  if fin_vcm - lo_vcm gt spread
    let spread = fin_vcm - lo_vcm
  end
  meas tran fin_load_cmg avg load_cmg from=2.791837e-06 to=2.800000e-06
  meas tran hi_load_cmg max load_cmg from=1.600000e-06 to=2.800000e-06
  meas tran lo_load_cmg min load_cmg from=1.600000e-06 to=2.800000e-06
  if hi_load_cmg - fin_load_cmg gt spread
    let spread = hi_load_cmg - fin_load_cmg
  end
  if fin_load_cmg - lo_load_cmg gt spread
    let spread = fin_load_cmg - lo_load_cmg
  end
  meas tran fin_ota_cmg avg ota_cmg from=2.791837e-06 to=2.800000e-06
  meas tran hi_ota_cmg max ota_cmg from=1.600000e-06 to=2.800000e-06
  meas tran lo_ota_cmg min ota_cmg from=1.600000e-06 to=2.800000e-06
  if hi_ota_cmg - fin_ota_cmg gt spread
    let spread = hi_ota_cmg - fin_ota_cmg
  end
  if fin_ota_cmg - lo_ota_cmg gt spread
    let spread = fin_ota_cmg - lo_ota_cmg
  end
  if spread lt 0.01
    set done = 1
  end
end
if $done eq 0
  delete all
  stop when time > 3.2u
  resume
  * settled by 3.2 us
  let cm_in = (v(xdut.op) + v(xdut.on))/2
  let cm_out = (v(outp) + v(outn))/2
  let vcm = v(xdut.vcm)
  let load_cmg = v(lcm)
  let ota_cmg = v(ocm)
  let spread = 0
  meas tran fin_cm_in avg cm_in from=3.191837e-06 to=3.200000e-06
  meas tran hi_cm_in max cm_in from=2.000000e-06 to=3.200000e-06
  meas tran lo_cm_in min cm_in from=2.000000e-06 to=3.200000e-06
  if hi_cm_in - fin_cm_in gt spread
    let spread = hi_cm_in - fin_cm_in
  end
  if fin_cm_in - lo_cm_in gt spread
    let spread = fin_cm_in - lo_cm_in
  end
  meas tran fin_cm_out avg cm_out from=3.191837e-06 to=3.200000e-06
  meas tran hi_cm_out max cm_out from=2.000000e-06 to=3.200000e-06
  meas tran lo_cm_out min cm_out from=2.000000e-06 to=3.200000e-06
  if hi_cm_out - fin_cm_out gt spread
    let spread = hi_cm_out - fin_cm_out
  end
  if fin_cm_out - lo_cm_out gt spread
    let spread = fin_cm_out - lo_cm_out
  end
  meas tran fin_vcm avg vcm from=3.191837e-06 to=3.200000e-06
  meas tran hi_vcm max vcm from=2.000000e-06 to=3.200000e-06
  meas tran lo_vcm min vcm from=2.000000e-06 to=3.200000e-06
  if hi_vcm - fin_vcm gt spread
    let spread = hi_vcm - fin_vcm
  end
  if fin_vcm - lo_vcm gt spread
    let spread = fin_vcm - lo_vcm
  end
  meas tran fin_load_cmg avg load_cmg from=3.191837e-06 to=3.200000e-06
  meas tran hi_load_cmg max load_cmg from=2.000000e-06 to=3.200000e-06
  meas tran lo_load_cmg min load_cmg from=2.000000e-06 to=3.200000e-06
  if hi_load_cmg - fin_load_cmg gt spread
    let spread = hi_load_cmg - fin_load_cmg
  end
  if fin_load_cmg - lo_load_cmg gt spread
    let spread = fin_load_cmg - lo_load_cmg
  end
  meas tran fin_ota_cmg avg ota_cmg from=3.191837e-06 to=3.200000e-06
  meas tran hi_ota_cmg max ota_cmg from=2.000000e-06 to=3.200000e-06
  meas tran lo_ota_cmg min ota_cmg from=2.000000e-06 to=3.200000e-06
  if hi_ota_cmg - fin_ota_cmg gt spread
    let spread = hi_ota_cmg - fin_ota_cmg
  end
  if fin_ota_cmg - lo_ota_cmg gt spread
    let spread = fin_ota_cmg - lo_ota_cmg
  end
  if spread lt 0.01
    set done = 1
  end
end
if $done eq 0
  delete all
  stop when time > 3.6u
  resume
  * settled by 3.6 us
  let cm_in = (v(xdut.op) + v(xdut.on))/2
  let cm_out = (v(outp) + v(outn))/2
  let vcm = v(xdut.vcm)
  let load_cmg = v(lcm)
  let ota_cmg = v(ocm)
  let spread = 0
  meas tran fin_cm_in avg cm_in from=3.591837e-06 to=3.600000e-06
  meas tran hi_cm_in max cm_in from=2.400000e-06 to=3.600000e-06
  meas tran lo_cm_in min cm_in from=2.400000e-06 to=3.600000e-06
  if hi_cm_in - fin_cm_in gt spread
    let spread = hi_cm_in - fin_cm_in
  end
  if fin_cm_in - lo_cm_in gt spread
    let spread = fin_cm_in - lo_cm_in
  end
  meas tran fin_cm_out avg cm_out from=3.591837e-06 to=3.600000e-06
  meas tran hi_cm_out max cm_out from=2.400000e-06 to=3.600000e-06
  meas tran lo_cm_out min cm_out from=2.400000e-06 to=3.600000e-06
  if hi_cm_out - fin_cm_out gt spread
    let spread = hi_cm_out - fin_cm_out
  end
  if fin_cm_out - lo_cm_out gt spread
    let spread = fin_cm_out - lo_cm_out
  end
  meas tran fin_vcm avg vcm from=3.591837e-06 to=3.600000e-06
  meas tran hi_vcm max vcm from=2.400000e-06 to=3.600000e-06
  meas tran lo_vcm min vcm from=2.400000e-06 to=3.600000e-06
  if hi_vcm - fin_vcm gt spread
    let spread = hi_vcm - fin_vcm
  end
  if fin_vcm - lo_vcm gt spread
    let spread = fin_vcm - lo_vcm
  end
  meas tran fin_load_cmg avg load_cmg from=3.591837e-06 to=3.600000e-06
  meas tran hi_load_cmg max load_cmg from=2.400000e-06 to=3.600000e-06
  meas tran lo_load_cmg min load_cmg from=2.400000e-06 to=3.600000e-06
  if hi_load_cmg - fin_load_cmg gt spread
    let spread = hi_load_cmg - fin_load_cmg
  end
  if fin_load_cmg - lo_load_cmg gt spread
    let spread = fin_load_cmg - lo_load_cmg
  end
  meas tran fin_ota_cmg avg ota_cmg from=3.591837e-06 to=3.600000e-06
  meas tran hi_ota_cmg max ota_cmg from=2.400000e-06 to=3.600000e-06
  meas tran lo_ota_cmg min ota_cmg from=2.400000e-06 to=3.600000e-06
  if hi_ota_cmg - fin_ota_cmg gt spread
    let spread = hi_ota_cmg - fin_ota_cmg
  end
  if fin_ota_cmg - lo_ota_cmg gt spread
    let spread = fin_ota_cmg - lo_ota_cmg
  end
  if spread lt 0.01
    set done = 1
  end
end
if $done eq 0
  delete all
  resume
end
let cm_in = (v(xdut.op) + v(xdut.on))/2
let cm_out = (v(outp) + v(outn))/2
let vcm = v(xdut.vcm)
let load_cmg = v(lcm)
let ota_cmg = v(ocm)
wrdata startup.dat cm_in cm_out vcm load_cmg ota_cmg
rusage trantime
.endc
.end
