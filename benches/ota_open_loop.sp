* ota_open_loop.sp   OTA differential open-loop gain with its feedback network

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

Vdd   VDD   0     {vdd}

* reference as the channel's IBIAS pin, 20 uA from 1 Mohm and 1 pF
Iib   0     VB    20u
Rib   VB    0     1meg
Cib   VB    0     1p

Vcms  VCMS  0     {0.63*vdd}
Rcm   VCMS  VCM   50k

* ------------------------------------------------------------------------------
* OTA, feedback network and next stage
* ------------------------------------------------------------------------------

* CMO joined to CMG closes the output common-mode loop as in the channel
Xdut  INP   INN   AOP   AON   VCM   VB    CMG   CMG   VDD   0     ota

* Rf and Cf of the TIA, Cf as four cmim units a side
XRFP  OUTN  INP   0     rppd w=2u l=17u b=0
XRFN  OUTP  INN   0     rppd w=2u l=17u b=0
XCFP1 OUTN  INP   cap_cmim w=55u l=55u
XCFP2 OUTN  INP   cap_cmim w=55u l=55u
XCFP3 OUTN  INP   cap_cmim w=55u l=55u
XCFP4 OUTN  INP   cap_cmim w=55u l=55u
XCFN1 OUTP  INN   cap_cmim w=55u l=55u
XCFN2 OUTP  INN   cap_cmim w=55u l=55u
XCFN3 OUTP  INN   cap_cmim w=55u l=55u
XCFN4 OUTP  INN   cap_cmim w=55u l=55u

Clp   OUTP  0     1p
Cln   OUTN  0     1p

* break between the OTA outputs (AOP/AON) and the feedback side (OUTP/OUTN)
Vinp  OUTP  AOP   dc 0 ac 0.5
Vinn  OUTN  AON   dc 0 ac 0.5 180

* the TIA also has a latched state near VSS
.nodeset v(aop)={0.63*vdd} v(aon)={0.63*vdd} v(inp)={0.63*vdd} v(inn)={0.63*vdd}

.control
set num_threads=1
op
ac dec 10 10 100
let gain = (v(aop) - v(aon))/(v(inp) - v(inn))
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
.endc
.end
