=======================================
north-chop crossed corners
=======================================

1 Crossed corners
=================

The channel is signed off at three locked corners: tt, ss_cold (ss, 1.14 V,
-20 C, wcs) and ff_hot (ff, 1.26 V, 85 C, bcs). The specification's ranges of
supply (1.14 to 1.26 V), temperature (-20 to 85 C) and process also allow the
crossings below, which combine the ends in ways that the locked corners do
not. They are run outside CI from ``benches/crossings.toml``, which holds the
same bars as the locked limits and the project's rows but not the locked
corners.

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

Five block benches were run once at each crossing by ``make crossings``:
headroom, ota_loop, cm_loops, comparator and startup, on the schematics and
with no mismatch sample. The comparator's offsets therefore show only that it
has no systematic offset. A stack headroom is the least VDS - VDSAT of a
block's conducting devices over the four quad states, with the chopper
switches, trim switches, comparator and clock drive cells left out as in the
bench. The conversion bench ran at each crossing too, on the extracted ota and
chop_load and with the bench's clock defects, for the gain and the noise
estimate. The table below is written by ``scripts/crossings_table.py`` from
the run of commit c32e4d9, and a loop whose bench gave no margin counts as
missed.

The conversion bench meets both rows at every crossing: the gain lies between
22.35 dB (ff, 1.14 V, 85 C) and 24.84 dB (tt with the wcs passives), and the
noise estimate between 4.22 and 6.23 nV/rtHz (quads' own 1/f left out). The
worst noise is at ss, 1.14 V and 85 C, where the design before the clock
drive, with the bench's ideal clocks, read 22.67 dB and 6.39 nV/rtHz; with the
drive cells it reads 23.42 dB and 6.23 nV/rtHz, of which the OTA's term,
scaled by the running noise gain, is 2.03 nV/rtHz.

In the table, the rows "OTA gain in TIA loading" hold the OTA's gain at its
own outputs, unloaded, and not its gain into Rf and the mixer: the ota_loop
bench of that run read the ratio of the OTA's output to its input on the OTA's
side of the loop break, which holds the drop across the OTA's own output
resistance. make crossings has not been run with the bench's reading in the
TIA loading, the loop gain over the feedback factor.

.. include:: crossed_corners_table.rst

1.3 Misses and their fixes
--------------------------

The first run, on commit b3f2c3f, missed at fs, 1.14 V and 85 C. The load's
CMFB pair device XMA2 was 30.3 mV out of saturation, the load's common-mode
loop kept only 20 dB of gain at 10 Hz, and the OTA's common-mode loop, broken
alone, read as positive feedback, so cm_loops gave no margin there. The same
device kept only 1.4 mV at ss, 1.14 V and 85 C, and went under once its pair
was redrawn (doc/failures/cmfb-pair-triode-hot.rst).

Two changes at the cause followed. The controlled sources XMC1 and XMC2 went
from 60 to 120 um, which lowers their VSG and lifts CMO, with the degeneration
resistor raised to hold the loop's crossover (commit 90d486f). The mirror load
XML1 and XML2 then went from 216 to 324 um, which lifts MA with it, because
XMA1 had become the device that set the pair's margin at fs, 1.14 V and 85 C
(commits 7b1076b and 3ea7ea4). The table above is of the final circuits, and
make test's headroom check now requires every stack to stay saturated at
ss_cold and 85 C.

On the final circuits every loop, gain, comparator and start-up row is met at
every crossing. The OTA keeps 74.7 to 81.7 dB of gain at its own outputs,
unloaded, the TIA loop 73.0 to 80.1 degrees, the OTA's common-mode loop 61.1
to 66.3 degrees and the load's 59.5 to 70.1 degrees, and start-up settles in
1.12 to 1.80 us within 5.1 mV of 0.63 VDD. The load keeps at least 38.8 mV of
headroom (fs, 1.14 V, 85 C) and 55.4 mV at ss, 1.14 V, 85 C, where it had 1.4
mV. The OTA keeps 21.1 mV there (its cascode bias source XMCQ, 25 mV before
the load changed), which is saturated. The 50 mV rule binds at ss_cold only,
and no change was made for it.

One miss remains, and it is listed in signoff/pending. At fs, 1.14 V and 85 C
the OTA's input cascodes XM3 and XM4 are 14.4 mV out of saturation, while the
OTA's unloaded gain (74.7 dB) and every loop margin are met there. Their
drains sit one VSG of XM7 below VDD, and their sources one replica drop above
a tail that the fast input pair raises, so the input pair and the cascodes
share only about 13 mV above their two VDSAT. Shortening the replica resistor
XRCR from 60 to 55 um (tried on b3f2c3f) left XM3 at -1.2 mV and took the
input pair at ss_cold from 72.3 to 59.7 mV, close to the 50 mV rule, so it was
not applied. A real fix needs a lower VSG on XM7 or a larger VGS on the input
pair, both drawn matched devices. The mixer quad enters triode at several
crossings, by at most 59.1 mV (fs, 1.26 V, 85 C), which is less than at ff_hot
and allowed by the specification.

1.4 Not run
-----------

The offset, chop, drive and trim_table benches were not run at the
crossings, so offset after trim, trim step, chopping attenuation and the
clock drive's own figures are not known there. No mismatch sample was run at
a crossing, and the block benches ran on the schematics. The skewed corners
were not combined with the wcs or bcs passive models, and tt was not run at
the supply ends.
