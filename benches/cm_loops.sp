* cm_loops.sp   common-mode loop gains by double injection, quads held
.include ../circuits/tia.sp
.include ../circuits/channel.sp
.include held.sp

* breaks between each CMFB amplifier output (CMO) and the node it drives (CMG)
Xdut  RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ OUTP OUTN LCMO LCMG OCMO OCMG VDD VDDC 0 channel_open

* common-mode guess for the operating point; the TIA also has a latched state near VSS
.nodeset v(outp)={0.63*vdd} v(outn)={0.63*vdd} v(xdut.op)={0.63*vdd} v(xdut.on)={0.63*vdd} v(xdut.vcm)={0.63*vdd}
Vlb   LCMG  LCMO  dc 0 ac 0
Ilb   0     LCMG  dc 0 ac 0
Vob   OCMG  OCMO  dc 0 ac 0
Iob   0     OCMG  dc 0 ac 0

.control
op

* load loop, voltage then current injection
alter vlb acmag = 1
ac dec 20 10 1g
let load_tv = -v(lcmo)/v(lcmg)
wrdata load_tv.dat load_tv
alter vlb acmag = 0
alter ilb acmag = 1
ac dec 20 10 1g
let load_ti = i(vlb)/(1 - i(vlb))
wrdata load_ti.dat load_ti
alter ilb acmag = 0

* OTA output loop, voltage then current injection
alter vob acmag = 1
ac dec 20 10 1g
let ota_tv = -v(ocmo)/v(ocmg)
wrdata ota_tv.dat ota_tv
alter vob acmag = 0
alter iob acmag = 1
ac dec 20 10 1g
let ota_ti = i(vob)/(1 - i(vob))
wrdata ota_ti.dat ota_ti
.endc
.end
