* ------------------------------------------------------------------------------
* tia.sp   transimpedance stage around the OTA
* ------------------------------------------------------------------------------

* AOP/AON are the OTA's own outputs and CMO/CMG its common-mode loop. The
* channel joins AOP to OUTP, AON to OUTN and CMO to CMG; a bench may break
* the loops there.

.subckt tia OP ON OUTP OUTN AOP AON VCM VB CMO CMG VDD VSS

XA    OP    ON    AOP   AON   VCM   VB    CMO   CMG   VDD   VSS   ota

* Rf 2.2 kohm and Cf 18 pF each side, pole near 4 MHz
* both rppd, so the trim step tracks the ladder over the resistor corners
XRFP  OUTN  OP    VSS   rppd w=2u l=17u   b=0
XRFN  OUTP  ON    VSS   rppd w=2u l=17u   b=0

* Cf as four 55 um units a side, because one MIM device may not exceed 5625 um2
XCFP1 OUTN  OP    cap_cmim w=55u l=55u
XCFP2 OUTN  OP    cap_cmim w=55u l=55u
XCFP3 OUTN  OP    cap_cmim w=55u l=55u
XCFP4 OUTN  OP    cap_cmim w=55u l=55u
XCFN1 OUTP  ON    cap_cmim w=55u l=55u
XCFN2 OUTP  ON    cap_cmim w=55u l=55u
XCFN3 OUTP  ON    cap_cmim w=55u l=55u
XCFN4 OUTP  ON    cap_cmim w=55u l=55u

.ends tia
