OTA common-mode loop margin lost to the drawn SENSE wire
=======================================================

The first placement of the drawn OTA put the output stage, the CMFB amplifier
and the sense network in separate rows and ran SENSE and CMG from spines at
the cell's edge. SENSE then carried 98 fF of wiring, and the OTA's
common-mode loop kept only 52.6 degrees at ff_hot and -20 C with the
extracted OTA in the channel (cm_loops), against 61 degrees on the schematic.

The output stage, the CMFB amplifier, the Miller networks and the sense
resistors and capacitors now sit together at the top of the cell, and SENSE
and CMG run up the centre line through the middle gaps of their rows.
SENSE fell to 24 fF and the margin to 58.0 to 64.2 degrees over the corners
and temperature ends (cm_loops, extracted ota and chop_load).
