First chop_drive: offset and operating point
============================================

The first chop_drive (77 transistors, four TSPC divider stages of 0.5 to 1 um
devices and a switched supply) worked at every corner in its own testbench,
but in the channel two things went wrong. The operating points of the held
loop benches (ota_loop and cm_loops) failed at tt, -20 C, after gmin and
source stepping, and the offset bench read an untrimmed offset of 16.8 and
33.9 mV in the first two samples at tt, where the signed-off design read
-11.4 to 5.5 mV over five. The conversion bench on nominal devices read
2.6 mV.

The cause of the offset was not isolated. The cell's smallest devices (0.3
to 1 um) carry a large mismatch, and the offset moved with the sample, so
the mismatch of the drive's edges is the likely one. The redrawn cell holds
every divider node at VDD in pin mode through the CHSEL inverter, in place
of a switched supply and floating dynamic nodes. With it both loop benches
converge at tt, -20 C, and the first sample reads 4.3 mV before trim.
