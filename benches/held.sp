* ------------------------------------------------------------------------------
* held.sp   channel bench sources with both quads held
* ------------------------------------------------------------------------------

* supply and reference, IBIAS from 1 Mohm and 1 pF
Vdd   VDD   0     {vdd}
Iib   0     IBS   20u
Rib   IBS   0     1meg
Cib   IBS   0     1p

* LO held with LOP high, chopper held with CHP high
Vlop  LOPS  0     {vdd}
Vlon  LONS  0     0
Rlop  LOPS  LOP   50
Rlon  LONS  LON   50
Vchp  CHPS  0     {vdd}
Vchn  CHNS  0     0
Rchp  CHPS  CHP   100
Rchn  CHNS  CHN   100

* RF source at rest, 100 ohm differential
Vrfp  RFPS  0     0
Vrfn  RFNS  0     0
Rrfp  RFPS  RFP   50
Rrfn  RFNS  RFN   50

* trim at mid-scale, comparator idle
Vt0   T0    0     0
Vt1   T1    0     0
Vt2   T2    0     0
Vt3   T3    0     0
Vt4   T4    0     0
Vt5   T5    0     {vdd}
Vclk  CMPCLK 0    0
Vswp  SWAP  0     0

* common-mode guess for the operating point; the TIA also has a latched state near VSS
.nodeset v(outp)={0.63*vdd} v(outn)={0.63*vdd} v(xdut.op)={0.63*vdd} v(xdut.on)={0.63*vdd} v(xdut.vcm)={0.63*vdd}

* next stage and logic input
Clp   OUTP  0     1p
Cln   OUTN  0     1p
Cq    CMPQ  0     10f
