Conversion gain moved by the step ceiling
=========================================

To save CPU the channel transients were tried with a 40 ps step ceiling in
place of 10 ps. The offset moved by at most 4 uV (offset bench, tt, two
samples, schematic), but the conversion gain fell from 23.10 to 22.95 dB at tt
(conversion bench, schematic), more than the 0.05 dB that its accuracy
allows. The conversion depends on how the 40 ps LO edges are resolved, and a
40 ps ceiling leaves one step on each edge. The conversion bench keeps the
10 ps ceiling; the offset bench uses 40 ps.
