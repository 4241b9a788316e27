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
* through 100 ohm, a 1% duty error and CIN 10 ps late. The duty error takes
* the sense of ngrun.DUTY_SENSE at the corner, which a plain deck can tell
* only by its supply (1.14, 1.20 and 1.26 V).
.param chopsense = {vdd < 1.17 ? 1 : (vdd > 1.23 ? 1 : 1)}
.param chophigh = {(0.5 + 0.01 * chopsense) * tchop}
Vlip  LIPS  0     pwl(0 0 {tramp} {vdd})
Vlin  LINS  0     0
Rlip  LIPS  LIP   50
Rlin  LINS  LIN   50
Vcip  CIPS  0     pulse(0 {vdd} 0 100p 100p {chophigh-100p} {tchop})
Vcin  CINS  0     pulse({vdd} 0 10p 100p 100p {chophigh-100p} {tchop})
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
* The run stops at checkpoints every 0.2 us from 2.2 us and ends at the first
* one at which every common-mode node's chopper-period means have stayed
* within 10 mV of the last one for 1.2 us, the post's own measure, so that an
* early end leaves the post a settled record of more than 1 us. Else it goes
* on to 4 us. The chopper edges are breakpoints of their own, so there is no
* step ceiling below 1 ns.
let check = 2.2e-6
let period = 16 / 1.96e9
let span = 1.2e-6
set done = 0
stop when time > 2.2u
tran 1p 4u 0 1n
while $done eq 0
  let cm_in = (v(xdut.op) + v(xdut.on))/2
  let cm_out = (v(outp) + v(outn))/2
  let vcm = v(xdut.vcm)
  let load_cmg = v(lcm)
  let ota_cmg = v(ocm)
  let spread = 0
  foreach node cm_in cm_out vcm load_cmg ota_cmg
    let from = check - period
    meas tran last avg $node from=$&from to=$&check
    let upto = check - span
    while upto lt check - period / 2
      let from = upto - period
      meas tran mean avg $node from=$&from to=$&upto
      if abs(mean - last) gt spread
        let spread = abs(mean - last)
      end
      let upto = upto + period
    end
  end
  print check spread
  if spread lt 0.01
    set done = 1
  else
    let check = check + 0.2e-6
    delete all
    if check lt 3.9e-6
      stop when time > $&check
    else
      set done = 1
    end
    resume
  end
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
