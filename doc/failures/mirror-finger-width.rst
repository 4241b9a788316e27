Mirror load margin set by its finger width
==========================================

The widened mirror load XML1 and XML2 (324 um, 4 um long) was first drawn in
12 fingers of 27 um, to keep its row as wide as before. At fs, 1.14 V and 85 C
the CMFB device XMA1 then kept -0.5 mV of VDS - VDSAT, against 38.8 mV with
the same width in 18 fingers of 18 um (headroom bench, schematic,
crossed-corner configuration). Only the finger width differed, so the kit's
model treats the two widths differently at this length; the cause inside the
model was not traced. The mirror is drawn in 18 fingers, and the n-well tie
strips on both sides of its row were lengthened to 164 um, because the longer
row had put diffusion more than 20 um from a tie (LU.a).
