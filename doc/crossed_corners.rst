=======================================
north-chop crossed corners
=======================================

1 Crossed corners
=================

The channel is signed off at three locked corners: tt, ss_cold (ss, 1.14 V,
-20 C, wcs) and ff_hot (ff, 1.26 V, 85 C, bcs). The specification's ranges of
supply (1.14 to 1.26 V), temperature (-20 to 85 C) and process also allow the
crossings below, which combine the ends in ways that the locked corners do
not. They are run
outside CI from ``benches/crossings.toml``, which holds the same bars as the
locked limits and the project's rows but not the locked corners.

1.1 Conditions
--------------

The crossings are listed in the table below. The skewed process corners (sf,
fs) take the typical resistor, capacitor and HBT models.

.. csv-table::
   :header: Crossing, Process, VDD (V), Temperature (C), "res, cap, hbt"
   :widths: 18, 10, 10, 14, 14

   ss_1v14_85c, ss, 1.14, 85, wcs
   ff_1v14_85c, ff, 1.14, 85, bcs
   ff_1v26_m20c, ff, 1.26, -20, bcs
   tt_rwcs, tt, 1.20, 27, wcs
   tt_rbcs, tt, 1.20, 27, bcs
   sf_1v14_m20c, sf, 1.14, -20, typical
   sf_1v14_85c, sf, 1.14, 85, typical
   sf_1v26_m20c, sf, 1.26, -20, typical
   sf_1v26_85c, sf, 1.26, 85, typical
   fs_1v14_m20c, fs, 1.14, -20, typical
   fs_1v14_85c, fs, 1.14, 85, typical
   fs_1v26_m20c, fs, 1.26, -20, typical
   fs_1v26_85c, fs, 1.26, 85, typical

1.2 Results
-----------

Five block benches were run once at each crossing with ``signoff sim
benches/crossings.toml BENCH --schematic -j 2``: headroom, ota_loop, cm_loops,
comparator and startup. Every run used commit 3ee8043, the start-up run
included. Since ota and chop_load were drawn, their schematics carry no
estimated wire loads, so these figures leave out the wiring of those two
blocks. No mismatch sample was drawn, so the comparator's offsets (0.015 mV in
magnitude, within one step of its bisection) show only that it has no
systematic offset. A stack headroom is the least VDS - VDSAT of a block's
conducting devices over the four quad states, with the chopper switches,
trim switches and comparator left out as in the bench.

The results are given in the table below. A loop whose bench gave no margin
would count as missed.

.. csv-table::
   :header: Figure, Crossing, Value, Met or missed, Run
   :widths: 30, 16, 10, 12, 22

   Load stack headroom (mV), ss_1v14_85c, 10.2, met, headroom at 3ee8043
   Load stack headroom (mV), ff_1v14_85c, 39.8, met, headroom at 3ee8043
   Load stack headroom (mV), ff_1v26_m20c, 135.1, met, headroom at 3ee8043
   Load stack headroom (mV), tt_rwcs, 74.0, met, headroom at 3ee8043
   Load stack headroom (mV), tt_rbcs, 72.8, met, headroom at 3ee8043
   Load stack headroom (mV), sf_1v14_m20c, 117.7, met, headroom at 3ee8043
   Load stack headroom (mV), sf_1v14_85c, 64.0, met, headroom at 3ee8043
   Load stack headroom (mV), sf_1v26_m20c, 161.0, met, headroom at 3ee8043
   Load stack headroom (mV), sf_1v26_85c, 103.0, met, headroom at 3ee8043
   Load stack headroom (mV), fs_1v14_m20c, 39.4, met, headroom at 3ee8043
   Load stack headroom (mV), fs_1v14_85c, -16.6, missed, headroom at 3ee8043
   Load stack headroom (mV), fs_1v26_m20c, 82.8, met, headroom at 3ee8043
   Load stack headroom (mV), fs_1v26_85c, 27.9, met, headroom at 3ee8043
   OTA stack headroom (mV), ss_1v14_85c, 17.2, met, headroom at 3ee8043
   OTA stack headroom (mV), ff_1v14_85c, 16.9, met, headroom at 3ee8043
   OTA stack headroom (mV), ff_1v26_m20c, 73.9, met, headroom at 3ee8043
   OTA stack headroom (mV), tt_rwcs, 49.9, met, headroom at 3ee8043
   OTA stack headroom (mV), tt_rbcs, 43.7, met, headroom at 3ee8043
   OTA stack headroom (mV), sf_1v14_m20c, 69.7, met, headroom at 3ee8043
   OTA stack headroom (mV), sf_1v14_85c, 17.4, met, headroom at 3ee8043
   OTA stack headroom (mV), sf_1v26_m20c, 83.9, met, headroom at 3ee8043
   OTA stack headroom (mV), sf_1v26_85c, 44.3, met, headroom at 3ee8043
   OTA stack headroom (mV), fs_1v14_m20c, 31.9, met, headroom at 3ee8043
   OTA stack headroom (mV), fs_1v14_85c, -18.1, missed, headroom at 3ee8043
   OTA stack headroom (mV), fs_1v26_m20c, 66.2, met, headroom at 3ee8043
   OTA stack headroom (mV), fs_1v26_85c, 17.6, met, headroom at 3ee8043
   Mixer quad headroom (mV), ss_1v14_85c, 50.0, printed, headroom at 3ee8043
   Mixer quad headroom (mV), ff_1v14_85c, -48.0, printed, headroom at 3ee8043
   Mixer quad headroom (mV), ff_1v26_m20c, -12.5, printed, headroom at 3ee8043
   Mixer quad headroom (mV), tt_rwcs, 20.9, printed, headroom at 3ee8043
   Mixer quad headroom (mV), tt_rbcs, 21.3, printed, headroom at 3ee8043
   Mixer quad headroom (mV), sf_1v14_m20c, 90.0, printed, headroom at 3ee8043
   Mixer quad headroom (mV), sf_1v14_85c, 26.0, printed, headroom at 3ee8043
   Mixer quad headroom (mV), sf_1v26_m20c, 60.2, printed, headroom at 3ee8043
   Mixer quad headroom (mV), sf_1v26_85c, -2.6, printed, headroom at 3ee8043
   Mixer quad headroom (mV), fs_1v14_m20c, 38.8, printed, headroom at 3ee8043
   Mixer quad headroom (mV), fs_1v14_85c, -25.8, printed, headroom at 3ee8043
   Mixer quad headroom (mV), fs_1v26_m20c, 8.9, printed, headroom at 3ee8043
   Mixer quad headroom (mV), fs_1v26_85c, -54.9, printed, headroom at 3ee8043
   OTA gain in TIA loading (dB), ss_1v14_85c, 77.0, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), ff_1v14_85c, 75.5, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), ff_1v26_m20c, 80.9, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), tt_rwcs, 79.4, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), tt_rbcs, 79.2, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), sf_1v14_m20c, 81.2, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), sf_1v14_85c, 76.7, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), sf_1v26_m20c, 81.7, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), sf_1v26_85c, 77.4, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), fs_1v14_m20c, 80.5, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), fs_1v14_85c, 74.4, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), fs_1v26_m20c, 81.2, met, ota_loop at 3ee8043
   OTA gain in TIA loading (dB), fs_1v26_85c, 76.7, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), ss_1v14_85c, 78.2, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), ff_1v14_85c, 73.6, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), ff_1v26_m20c, 74.5, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), tt_rwcs, 80.0, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), tt_rbcs, 73.0, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), sf_1v14_m20c, 77.3, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), sf_1v14_85c, 75.6, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), sf_1v26_m20c, 77.6, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), sf_1v26_85c, 75.5, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), fs_1v14_m20c, 77.9, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), fs_1v14_85c, 76.4, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), fs_1v26_m20c, 78.3, met, ota_loop at 3ee8043
   TIA loop phase margin (deg), fs_1v26_85c, 76.5, met, ota_loop at 3ee8043
   OTA CM loop phase margin (deg), ss_1v14_85c, 66.4, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), ff_1v14_85c, 62.6, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), ff_1v26_m20c, 61.1, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), tt_rwcs, 66.2, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), tt_rbcs, 61.6, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), sf_1v14_m20c, 63.1, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), sf_1v14_85c, 64.5, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), sf_1v26_m20c, 63.5, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), sf_1v26_85c, 64.8, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), fs_1v14_m20c, 63.7, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), fs_1v14_85c, 65.0, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), fs_1v26_m20c, 64.1, met, cm_loops at 3ee8043
   OTA CM loop phase margin (deg), fs_1v26_85c, 65.1, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), ss_1v14_85c, 65.8, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), ff_1v14_85c, 70.9, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), ff_1v26_m20c, 68.5, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), tt_rwcs, 62.6, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), tt_rbcs, 69.1, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), sf_1v14_m20c, 64.3, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), sf_1v14_85c, 69.9, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), sf_1v26_m20c, 67.2, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), sf_1v26_85c, 70.7, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), fs_1v14_m20c, 60.2, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), fs_1v14_85c, 65.4, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), fs_1v26_m20c, 62.9, met, cm_loops at 3ee8043
   Load CM loop phase margin (deg), fs_1v26_85c, 67.7, met, cm_loops at 3ee8043
   Comparator decisions (of 4), ss_1v14_85c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), ff_1v14_85c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), ff_1v26_m20c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), tt_rwcs, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), tt_rbcs, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), sf_1v14_m20c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), sf_1v14_85c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), sf_1v26_m20c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), sf_1v26_85c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), fs_1v14_m20c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), fs_1v14_85c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), fs_1v26_m20c, 4, met, comparator at 3ee8043
   Comparator decisions (of 4), fs_1v26_85c, 4, met, comparator at 3ee8043
   Start-up settling (us), ss_1v14_85c, 1.84, met, startup at 3ee8043
   Start-up settling (us), ff_1v14_85c, 1.18, met, startup at 3ee8043
   Start-up settling (us), ff_1v26_m20c, 1.41, met, startup at 3ee8043
   Start-up settling (us), tt_rwcs, 1.78, met, startup at 3ee8043
   Start-up settling (us), tt_rbcs, 1.12, met, startup at 3ee8043
   Start-up settling (us), sf_1v14_m20c, 1.66, met, startup at 3ee8043
   Start-up settling (us), sf_1v14_85c, 1.51, met, startup at 3ee8043
   Start-up settling (us), sf_1v26_m20c, 1.24, met, startup at 3ee8043
   Start-up settling (us), sf_1v26_85c, 1.20, met, startup at 3ee8043
   Start-up settling (us), fs_1v14_m20c, 1.76, met, startup at 3ee8043
   Start-up settling (us), fs_1v14_85c, 1.47, met, startup at 3ee8043
   Start-up settling (us), fs_1v26_m20c, 1.12, met, startup at 3ee8043
   Start-up settling (us), fs_1v26_85c, 1.20, met, startup at 3ee8043
   Start-up CM error (mV), ss_1v14_85c, 4.6, met, startup at 3ee8043
   Start-up CM error (mV), ff_1v14_85c, 6.3, met, startup at 3ee8043
   Start-up CM error (mV), ff_1v26_m20c, 8.5, met, startup at 3ee8043
   Start-up CM error (mV), tt_rwcs, 5.3, met, startup at 3ee8043
   Start-up CM error (mV), tt_rbcs, 6.7, met, startup at 3ee8043
   Start-up CM error (mV), sf_1v14_m20c, 6.2, met, startup at 3ee8043
   Start-up CM error (mV), sf_1v14_85c, 6.2, met, startup at 3ee8043
   Start-up CM error (mV), sf_1v26_m20c, 8.4, met, startup at 3ee8043
   Start-up CM error (mV), sf_1v26_85c, 8.4, met, startup at 3ee8043
   Start-up CM error (mV), fs_1v14_m20c, 4.3, met, startup at 3ee8043
   Start-up CM error (mV), fs_1v14_85c, 5.3, met, startup at 3ee8043
   Start-up CM error (mV), fs_1v26_m20c, 6.1, met, startup at 3ee8043
   Start-up CM error (mV), fs_1v26_85c, 6.1, met, startup at 3ee8043

1.3 Misses
----------

Both misses are at fs_1v14_85c, and both are devices out of saturation. Every
loop, gain, comparator and start-up figure is met at every crossing.

The load's CMFB device XMA1 is 16.6 mV out of saturation. Its drain (MA) sits
one VSG of the mirror diode XML1 below VDD, which is lowest with slow PMOS at
1.14 V and 85 C, while its source follows SENSE down by the VGS of a fast
NMOS. Since the controlled sources XMC1 and XMC2 were widened to 120 um, CMO
sits above MA, so XMA1 and not XMA2 sets the margin of the pair.

The OTA's input cascodes XM3 and XM4 are 18.1 mV out of saturation. Their
drains sit one VSG of XM7 below VDD and their sources one replica drop above a
tail raised by the fast input pair, so the input pair and the cascode share
about 13 mV above their two VDSAT. The OTA gain stays at 74.4 dB.

A change at the cause of the load's miss is proposed and not applied. The
mirror load XML1 and XML2 is widened from 216 to 324 um at the same length and
finger width, which brings MA back up towards CMO. With it, XMA1 keeps 38.8 mV
at fs_1v14_85c and the load's least margin rises from 10.2 to 55.4 mV at
ss_1v14_85c and from 66.8 to 110.4 mV at ss_cold. The OTA cascodes gain 3.7 mV
(-14.4 mV at fs_1v14_85c), as OP and ON move back towards VCM. At fs_1v14_85c
both loops keep at least 64.9 degrees and startup settles in 1.33 us. At the
locked corners and both temperature ends every loop and gain figure stays met,
and the load loop's least margin moves from 58.8 to 57.9 degrees (ss_cold, -20
C). Start-up settles within 1.16 to 1.88 us there, with at most 4.9 mV of
common-mode error. The OTA cascodes are left as they are. Sharing their 13 mV
differently would take the margin from the input pair at ss_cold, and raising
it needs a lower VSG of XM7 or a larger VGS of the input pair, both changes to
drawn matched devices.

At ss_1v14_85c, XMA1 keeps 10.2 mV and the OTA's cascode bias source XMCQ
17.2 mV. Both are saturated, and the 50 mV rule applies only at ss_cold,
where the load keeps 66.8 mV and the OTA 71.9 mV. The mixer quad enters
triode at five crossings, by at most 54.9 mV (fs_1v26_85c), which is less
than at ff_hot (75.5 mV) and allowed by the specification.

An earlier run of the same benches on commit b3f2c3f, before the controlled
sources were widened, had XMA2 30.3 mV out of saturation at fs_1v14_85c. The
load's common-mode loop then kept only 20 dB of gain at 10 Hz, and the OTA's
common-mode loop, broken alone, read as positive feedback, so cm_loops gave
no margin there. The present commit removes that miss.

1.4 Not run
-----------

The conversion, offset, chop and trim_table benches were not run at the
crossings, so gain, noise, supply current, offset after trim and trim step
are not known there. No mismatch sample, no extracted netlist and no
temperature sweep within a crossing was run. The skewed corners were not
combined with the wcs or bcs passive models, and tt was not run at the
supply ends. The proposed change was not run through the conversion,
offset, chop or trim_table benches, and it widens the drawn mirror row of
chop_load by six fingers a device.
