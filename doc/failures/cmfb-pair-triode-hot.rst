Load CMFB pair in triode at ss, 1.14 V, 85 C
============================================

At ss with 1.14 V and 85 C the load's CMFB pair device XMA2 kept only 1.4 mV
of VDS - VDSAT. Once the pair went to 10 um fingers for its common-centroid
row, it read -11.7 mV (headroom bench, schematic). In triode the pair lost
gain, the load's common-mode loop fell to 23 dB at DC, and the OTA's
common-mode loop read -3400 at 10 Hz, the positive feedback of
cm-loop-interaction.rst. cm_loops then failed at ss_cold and 85 C, a point of
the locked rows.

The margin of XMA2 is about CMO - VCM + VTH, so widening or shortening the
pair does not help (160 um gave -33.8 mV, 2 um long -16.3 mV). CMO is the
gate of the controlled sources XMC1 and XMC2, which ran at a VDSAT of 0.26 V.
They are now 120 um wide in place of 60 um, which lowers their VSG and lifts
CMO. The degeneration resistor XRD grew from 56 to 115 um (about 60 kohm) to
hold the load loop's crossover near 1.4 MHz against the larger gm.

With that change the chopped load kept 10.2 mV at ss, 1.14 V, 85 C, with XMA1
now the least, because CMO rose above MA, the diode node of the mirror load.
At fs, 1.14 V and 85 C (make crossings) XMA1 was still 16.6 mV out of
saturation. The mirror XML1 and XML2 went from 216 to 324 um, which lifts MA
with CMO. Both common-mode loops keep at least 57.5 degrees at every corner
and temperature end (cm_loops and load_loop, extracted), and make test's
headroom check requires every stack to stay saturated at ss_cold and 85 C.
