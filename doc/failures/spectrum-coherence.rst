Spectrum record not coherent
============================

The first spectrum testbench timed its 1 MHz tone by $realtime. The simulator
rounds the half period of the 122.5 MHz clock to 1 ps, so the 4900 samples
did not hold a whole number of tone periods, and the record showed a leakage
spur at 0.975 MHz, 48.8 dB below the fundamental (spectrum bench, tt). The
tone is now timed by the step count, and the largest spur is the model's
numerical floor, 206 dB below the fundamental.
