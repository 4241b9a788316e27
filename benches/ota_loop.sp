* ota_loop.sp   TIA loop gain by double injection, quads held, and the OTA's
*               gain in its TIA loading as that loop gain over the feedback factor
.include ../circuits/tia.sp
.include ../circuits/channel.sp
.include held.sp

* break between the OTA outputs (AOP/AON) and the feedback side (OUTP/OUTN)
Xdut  RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ OUTP OUTN IBS
+ AOP AON LCM LCM OCM OCM VDD VDDC 0 channel_open

* common-mode guess for the operating point; the TIA also has a latched state near VSS
.nodeset v(outp)={0.63*vdd} v(outn)={0.63*vdd} v(xdut.op)={0.63*vdd} v(xdut.on)={0.63*vdd} v(xdut.vcm)={0.63*vdd}
Vinp  OUTP  AOP   dc 0 ac 0
Vinn  OUTN  AON   dc 0 ac 0
Iinp  0     OUTP  dc 0 ac 0
Iinn  0     OUTN  dc 0 ac 0

.control
op

* voltage injection
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 20 10 1g
let tv = -(v(aop) - v(aon))/(v(outp) - v(outn))
* feedback factor: the share of the feedback side's swing that reaches the
* OTA's inputs through Rf || Cf into the mixer's and the load's outputs
let beta = (v(xdut.op) - v(xdut.on))/(v(outp) - v(outn))
* the ratio at the OTA's side of the break, which includes the drop across the
* OTA's own output resistance, so it is the OTA's gain at its own outputs,
* unloaded, not its gain into Rf and the mixer
let unloaded = (v(aop) - v(aon))/(v(xdut.op) - v(xdut.on))
wrdata tia_tv.dat tv
wrdata tia_beta.dat beta
wrdata unloaded.dat unloaded

* current injection
alter vinp acmag = 0
alter vinn acmag = 0
alter iinp acmag = 0.5
alter iinn acmag = 0.5
alter iinn acphase = 180
ac dec 20 10 1g
let ix = i(vinp) - i(vinn)
let ti = ix/(1 - ix)
wrdata tia_ti.dat ti
.endc
.end
