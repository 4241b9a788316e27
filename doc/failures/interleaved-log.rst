Interleaved simulator output
============================

The headroom bench read 242 of 244 device lines at ss_cold. ngspice wrote a
gmin-stepping note on stderr into the middle of a printed line, because both
streams went to one file and stdout was block-buffered.

Bench runs now go through ``stdbuf -oL`` with stderr in a file of its own, and
a bench fails when any expected line is missing.
