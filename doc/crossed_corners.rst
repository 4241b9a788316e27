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

Five block benches were run once at each crossing by ``make crossings``:
headroom, ota_loop, cm_loops, comparator and startup, on the schematics and
with no mismatch sample. The comparator's offsets therefore show only that it
has no systematic offset. A stack headroom is the least VDS - VDSAT of a
block's conducting devices over the four quad states, with the chopper
switches, trim switches and comparator left out as in the bench. The table
below is written by ``scripts/crossings_table.py`` from that run, and a loop
whose bench gave no margin counts as missed.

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
(commit 7b1076b). The table above is of the final circuits, and
make test's headroom check now requires every stack to stay saturated at
ss_cold and 85 C.

CROSSING_SUMMARY

1.4 Not run
-----------

The conversion, offset, chop and trim_table benches were not run at the
crossings, so gain, noise, supply current, offset after trim and trim step
are not known there. No mismatch sample and no extracted netlist was run at a
crossing. The skewed corners were not combined with the wcs or bcs passive
models, and tt was not run at the supply ends.
