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
benches/crossings.toml BENCH -j 2``: headroom, ota_loop, cm_loops, comparator
and startup. Every run used commit b3f2c3f, the start-up run included, and the
schematics with their estimated wire loads. No mismatch sample was drawn, so
the comparator's offsets (0.015 mV in magnitude, within one step of its
bisection) show only that it has no systematic offset. A stack headroom is the least
VDS - VDSAT of a block's conducting devices over the four quad states, with
the chopper switches, trim switches and comparator left out as in the bench.

The results are given in the table below. A loop whose bench gave no margin
counts as missed.

.. csv-table::
   :header: Figure, Crossing, Value, Met or missed, Run
   :widths: 30, 16, 10, 12, 22

   Load stack headroom (mV), ss_1v14_85c, 1.4, met, headroom at b3f2c3f
   Load stack headroom (mV), ff_1v14_85c, 50.4, met, headroom at b3f2c3f
   Load stack headroom (mV), ff_1v26_m20c, 164.3, met, headroom at b3f2c3f
   Load stack headroom (mV), tt_rwcs, 89.4, met, headroom at b3f2c3f
   Load stack headroom (mV), tt_rbcs, 111.9, met, headroom at b3f2c3f
   Load stack headroom (mV), sf_1v14_m20c, 128.4, met, headroom at b3f2c3f
   Load stack headroom (mV), sf_1v14_85c, 71.9, met, headroom at b3f2c3f
   Load stack headroom (mV), sf_1v26_m20c, 168.6, met, headroom at b3f2c3f
   Load stack headroom (mV), sf_1v26_85c, 111.6, met, headroom at b3f2c3f
   Load stack headroom (mV), fs_1v14_m20c, 53.5, met, headroom at b3f2c3f
   Load stack headroom (mV), fs_1v14_85c, -30.3, missed, headroom at b3f2c3f
   Load stack headroom (mV), fs_1v26_m20c, 120.7, met, headroom at b3f2c3f
   Load stack headroom (mV), fs_1v26_85c, 40.1, met, headroom at b3f2c3f
   OTA stack headroom (mV), ss_1v14_85c, 25.0, met, headroom at b3f2c3f
   OTA stack headroom (mV), ff_1v14_85c, 24.7, met, headroom at b3f2c3f
   OTA stack headroom (mV), ff_1v26_m20c, 74.7, met, headroom at b3f2c3f
   OTA stack headroom (mV), tt_rwcs, 56.6, met, headroom at b3f2c3f
   OTA stack headroom (mV), tt_rbcs, 44.5, met, headroom at b3f2c3f
   OTA stack headroom (mV), sf_1v14_m20c, 70.5, met, headroom at b3f2c3f
   OTA stack headroom (mV), sf_1v14_85c, 24.8, met, headroom at b3f2c3f
   OTA stack headroom (mV), sf_1v26_m20c, 84.7, met, headroom at b3f2c3f
   OTA stack headroom (mV), sf_1v26_85c, 52.3, met, headroom at b3f2c3f
   OTA stack headroom (mV), fs_1v14_m20c, 36.8, met, headroom at b3f2c3f
   OTA stack headroom (mV), fs_1v14_85c, -10.2, missed, headroom at b3f2c3f
   OTA stack headroom (mV), fs_1v26_m20c, 71.3, met, headroom at b3f2c3f
   OTA stack headroom (mV), fs_1v26_85c, 23.8, met, headroom at b3f2c3f
   Mixer quad headroom (mV), ss_1v14_85c, 41.4, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), ff_1v14_85c, -56.2, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), ff_1v26_m20c, -19.5, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), tt_rwcs, 13.6, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), tt_rbcs, 14.4, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), sf_1v14_m20c, 83.5, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), sf_1v14_85c, 17.9, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), sf_1v26_m20c, 53.2, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), sf_1v26_85c, -11.0, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), fs_1v14_m20c, 32.4, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), fs_1v14_85c, -36.7, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), fs_1v26_m20c, 2.5, printed, headroom at b3f2c3f
   Mixer quad headroom (mV), fs_1v26_85c, -62.8, printed, headroom at b3f2c3f
   OTA gain in TIA loading (dB), ss_1v14_85c, 77.2, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), ff_1v14_85c, 75.6, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), ff_1v26_m20c, 81.0, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), tt_rwcs, 79.4, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), tt_rbcs, 79.3, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), sf_1v14_m20c, 81.2, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), sf_1v14_85c, 76.8, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), sf_1v26_m20c, 81.7, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), sf_1v26_85c, 77.4, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), fs_1v14_m20c, 80.6, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), fs_1v14_85c, 75.0, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), fs_1v26_m20c, 81.3, met, ota_loop at b3f2c3f
   OTA gain in TIA loading (dB), fs_1v26_85c, 76.9, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), ss_1v14_85c, 78.1, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), ff_1v14_85c, 73.6, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), ff_1v26_m20c, 74.5, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), tt_rwcs, 80.0, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), tt_rbcs, 72.9, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), sf_1v14_m20c, 77.2, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), sf_1v14_85c, 75.6, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), sf_1v26_m20c, 77.5, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), sf_1v26_85c, 75.5, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), fs_1v14_m20c, 77.8, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), fs_1v14_85c, 76.4, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), fs_1v26_m20c, 78.2, met, ota_loop at b3f2c3f
   TIA loop phase margin (deg), fs_1v26_85c, 76.5, met, ota_loop at b3f2c3f
   OTA CM loop phase margin (deg), ss_1v14_85c, 65.3, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), ff_1v14_85c, 61.4, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), ff_1v26_m20c, 59.8, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), tt_rwcs, 65.1, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), tt_rbcs, 60.4, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), sf_1v14_m20c, 61.9, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), sf_1v14_85c, 63.3, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), sf_1v26_m20c, 62.3, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), sf_1v26_85c, 63.6, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), fs_1v14_m20c, 62.5, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), fs_1v14_85c, none, missed, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), fs_1v26_m20c, 62.9, met, cm_loops at b3f2c3f
   OTA CM loop phase margin (deg), fs_1v26_85c, 64.0, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), ss_1v14_85c, 67.0, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), ff_1v14_85c, 68.7, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), ff_1v26_m20c, 66.8, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), tt_rwcs, 61.8, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), tt_rbcs, 67.3, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), sf_1v14_m20c, 63.8, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), sf_1v14_85c, 68.2, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), sf_1v26_m20c, 66.4, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), sf_1v26_85c, 68.5, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), fs_1v14_m20c, 59.8, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), fs_1v14_85c, none, missed, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), fs_1v26_m20c, 61.8, met, cm_loops at b3f2c3f
   Load CM loop phase margin (deg), fs_1v26_85c, 66.4, met, cm_loops at b3f2c3f
   Comparator decisions (of 4), ss_1v14_85c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), ff_1v14_85c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), ff_1v26_m20c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), tt_rwcs, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), tt_rbcs, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), sf_1v14_m20c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), sf_1v14_85c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), sf_1v26_m20c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), sf_1v26_85c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), fs_1v14_m20c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), fs_1v14_85c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), fs_1v26_m20c, 4, met, comparator at b3f2c3f
   Comparator decisions (of 4), fs_1v26_85c, 4, met, comparator at b3f2c3f
   Start-up settling (us), ss_1v14_85c, 1.66, met, startup at b3f2c3f
   Start-up settling (us), ff_1v14_85c, 1.15, met, startup at b3f2c3f
   Start-up settling (us), ff_1v26_m20c, 1.37, met, startup at b3f2c3f
   Start-up settling (us), tt_rwcs, 1.64, met, startup at b3f2c3f
   Start-up settling (us), tt_rbcs, 1.18, met, startup at b3f2c3f
   Start-up settling (us), sf_1v14_m20c, 1.57, met, startup at b3f2c3f
   Start-up settling (us), sf_1v14_85c, 1.44, met, startup at b3f2c3f
   Start-up settling (us), sf_1v26_m20c, 1.24, met, startup at b3f2c3f
   Start-up settling (us), sf_1v26_85c, 1.17, met, startup at b3f2c3f
   Start-up settling (us), fs_1v14_m20c, 1.62, met, startup at b3f2c3f
   Start-up settling (us), fs_1v14_85c, 1.26, met, startup at b3f2c3f
   Start-up settling (us), fs_1v26_m20c, 1.19, met, startup at b3f2c3f
   Start-up settling (us), fs_1v26_85c, 1.15, met, startup at b3f2c3f
   Start-up CM error (mV), ss_1v14_85c, 4.5, met, startup at b3f2c3f
   Start-up CM error (mV), ff_1v14_85c, 4.4, met, startup at b3f2c3f
   Start-up CM error (mV), ff_1v26_m20c, 1.1, met, startup at b3f2c3f
   Start-up CM error (mV), tt_rwcs, 2.3, met, startup at b3f2c3f
   Start-up CM error (mV), tt_rbcs, 0.8, met, startup at b3f2c3f
   Start-up CM error (mV), sf_1v14_m20c, 0.6, met, startup at b3f2c3f
   Start-up CM error (mV), sf_1v14_85c, 2.6, met, startup at b3f2c3f
   Start-up CM error (mV), sf_1v26_m20c, 1.3, met, startup at b3f2c3f
   Start-up CM error (mV), sf_1v26_85c, 1.6, met, startup at b3f2c3f
   Start-up CM error (mV), fs_1v14_m20c, 2.3, met, startup at b3f2c3f
   Start-up CM error (mV), fs_1v14_85c, 6.5, met, startup at b3f2c3f
   Start-up CM error (mV), fs_1v26_m20c, 0.7, met, startup at b3f2c3f
   Start-up CM error (mV), fs_1v26_85c, 3.1, met, startup at b3f2c3f

1.3 Misses
----------

Every miss is at fs_1v14_85c. The load's CMFB device XMA2 runs 30 mV out of
saturation there. Its drain (CMO) sits one VSG of the controlled sources XMC1
and XMC2 below VDD, which is lowest with slow PMOS at 1.14 V and 85 C
(0.52 V), while its source follows VCM down by the VGS of a fast NMOS, so its
VDS falls to 0.20 V against a VDSAT of 0.23 V. With XMA2 in triode the load's
common-mode loop keeps only 20 dB of gain at 10 Hz (25 to 29 dB at the
other crossings), and the OTA's common-mode loop, broken alone, then reads as
positive feedback at low frequency. This is the interaction between the two
loops through Rf, and cm_loops gives no margin for either loop. The channel
still starts, and startup settles in 1.26 us with 6.5 mV of common-mode
error.

The OTA's input cascodes XM3 and XM4 are 10 mV out of saturation at the same
crossing. Their drains sit one VSG of XM7 below VDD and their sources one
replica drop above a tail raised by the fast input pair, so the input pair and
the cascode share only 23 mV above their two VDSAT. The OTA gain stays at
75.0 dB.

A change at the cause is proposed and not applied. XMC1 and XMC2 are widened
from 60 to 90 um, which raises CMO by about 50 mV, and XRD is lengthened from
56 to 74 um, which lowers the CMFB amplifier's Gm by the amount that the wider
sources add, so the load loop crosses at 1.1 to 1.5 MHz as before. With it,
XMA2 keeps 21.5 mV at fs_1v14_85c and 53.2 mV at ss_1v14_85c, both loops meet
their bar at all 13 crossings (load loop at least 59.2 degrees), and startup
settles in 1.29 us at fs_1v14_85c. At the locked corners and both temperature
ends every loop, gain and start-up figure stays met, and the load loop's
least margin moves from 59.2 to 58.5 degrees (ss_cold, -20 C). The OTA
cascodes are left as they are and run 14 mV out of saturation at fs_1v14_85c
with the change. Sharing the 23 mV differently would take the margin from the
input pair at ss_cold. With XRCR also at 55 um, XM3 still reads -1.2 mV at
fs_1v14_85c while XM1 falls from 72.3 to 59.7 mV at ss_cold.

At ss_1v14_85c, XMA2 keeps 1.4 mV and the OTA's cascode bias source XMCQ
25.0 mV. Both are saturated, and the 50 mV rule applies only at ss_cold,
where the load keeps 87.7 mV and the OTA 72.6 mV. The mixer quad enters
triode at five crossings, by at most 62.8 mV (fs_1v26_85c), which is less than
at ff_hot (83.9 mV) and allowed by the specification.

1.4 Not run
-----------

The conversion, offset and chop benches were not run at the crossings, so
gain, noise, supply current, offset after trim and trim step are not known
there. No mismatch sample, no extracted netlist and no temperature sweep
within a crossing was run. The skewed corners were not combined with the wcs
or bcs passive models, and tt was not run at the supply ends. The proposed
change was not run through the conversion, offset or chop benches, nor
through the comparator bench, which does not include the load.
