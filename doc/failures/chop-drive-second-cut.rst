Chopper drive, second cut: clock kick, divider duty and current
===============================================================

The second chop_drive receives CIP and CIN through two identical select
gates and a cross-coupled NAND overlap stage, holds its divider static in pin
mode, and feeds the divider's output and its complement to the same gates in
divider mode. Four designs failed on the way, in the drive testbench and in
decks of the cell into the chopped load with its own supply.

With the first divider stage clocked straight from LOC, the held nodes E1, D1
and F1 rippled between 1.11 and 1.27 V in pin mode, because LOC couples
through the gate overlap and a 0.15 um reset device cannot hold against it.
A NAND on SEL now gates the clock, so that CK is static in pin mode. With LOC
at the top of the NAND's NMOS stack, the middle node floated at 0.6 V and CK
dipped by 107 mV at ss_cold, so SEL sits at the top.

The complement DB is one gate behind D4, so the chopper duty in divider mode
sat at 50.74%. Stage 4's D4 pull-up (XM4C) was narrowed until D4 rises later
by the same amount, which gives 49.99 to 50.04% on nominal devices.

With the clock gate added the cell drew 426 uA in divider mode against the
first cut's 415 uA. Most of an E-TSPC divider's current is the ratioed fight
in each stage, which is set by device width and not by frequency, so stage 4
drew as much as stage 1. Stages 2 to 4 were narrowed to 0.15 to 0.6 um, which
gives 394 uA.

With 6 um NAND devices and 16/24 um drivers the chopper crossing was 0.04 VDD
and the overlap 92 ps, because the NAND-to-NAND delay sets the overlap. The
NAND devices are now 12/10 um and the drivers 12/24 um, which give 51 to 64
ps of overlap and a crossing of 0.16 to 0.19 VDD.
