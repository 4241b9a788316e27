Slow operating point of the whole channel
=========================================

Every operating point of the assembled channel failed Newton and both gmin
steppings and converged only by source stepping, 7 to 20 s each, so a 64-code
table took over 20 minutes a sample. The TIA has a second, latched state near
VSS (see the OTA start-up note), and Newton from zero wandered between the
two.

The benches now give ``.nodeset`` guesses of 0.63 VDD on OUTP, OUTN, OP, ON and
VCM, and the trim table is one DC sweep of a single code source decoded to the
six bits, so each code starts from the last. An operating point then takes
under a second and the table about a minute.
