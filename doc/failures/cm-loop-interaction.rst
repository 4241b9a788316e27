OTA common-mode loop read as positive feedback in the channel
=============================================================

With the blocks assembled, the OTA's common-mode loop broken between CMO and
CMG read about -1000 at 10 Hz at five of six corner and temperature points,
instead of a positive loop gain. A second, positive loop runs from the OTA
output common mode through Rf to OP/ON and back through the input pair's tail.
Its gain depends on how hard the load's CMFB holds OP/ON, which gave only
15 to 26 dB of DC loop gain, so the positive loop sat near unity and its sign
moved with the corner.

The load's CMFB amplifier now uses L = 4 um for its pair and mirror, which
raises its DC loop gain to 17 to 32 dB (cm_loops, schematic). Its capacitor
grew from 13 to 16 pF to keep the margin that the mirror pole took away. Both
loops then read positive at every corner and temperature end, with margins of
at least 59 degrees.
