* ------------------------------------------------------------------------------
* channel.sp   north-chop I channel, top level
* ------------------------------------------------------------------------------

* channel_open brings out the TIA loop (AOP/AON against OUTP/OUTN) and both
* common-mode loops (load and OTA) so that a bench can break them; channel
* joins them. The clock drive has its own supply pin, VDDC, so that its
* switching current stays off the analog supply.

.subckt channel_open RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ
+ OUTP OUTN IBIAS AOP AON LCMO LCMG OCMO OCMG VDD VDDC VSS

XLO   LIP LIN LOP LON LOC VDDC VSS lo_drive
XCHD  CIP CIN CHSEL LOC CHP CHN VDDC VSS chop_drive
XBIAS IBIAS VBMIX VBLOAD VBOTA VCM VDD VSS bias
XMIX  RFP RFN LOP LON OP ON VBMIX VDD VSS mixer
XLOAD OP ON CHP CHN VCM VBLOAD LCMO LCMG VDD VSS chop_load
XTRIM OP ON T0 T1 T2 T3 T4 T5 VDD VSS trim
XTIA  OP ON OUTP OUTN AOP AON VCM VBOTA OCMO OCMG VDD VSS tia
XCMP  OUTP OUTN CMPCLK SWAP CMPQ VDD VSS comparator

.ends channel_open

.subckt channel RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ
+ OUTP OUTN IBIAS VDD VDDC VSS

XCH   RFP RFN LIP LIN CIP CIN CHSEL T0 T1 T2 T3 T4 T5 CMPCLK SWAP CMPQ
+ OUTP OUTN IBIAS OUTP OUTN LCM LCM OCM OCM VDD VDDC VSS channel_open

.ends channel
