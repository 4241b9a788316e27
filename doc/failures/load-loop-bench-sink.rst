Load loop bench with a fixed mixer sink
=======================================

The first load_loop bench drew the mixer's DC current from OP and ON with a
fixed 1 mA sink and 20 kohm to ground. At ss_cold and -20 C the load alone
then showed 51.9 degrees against 58.0 degrees in the channel (cm_loops). The
controlled sources XMC1 and XMC2 carried 109 to 218 uA, against 86 to 145 uA
in the channel, because a fixed current does not follow the bias tree as the
mixer tail and the fixed sources do, and the resistor took another 38 uA. The
loop gain, and so the margin, follows that current closely.

The bench now mirrors its own 20 uA reference 100:1 as the mixer's tail does,
with the drain held at the tail's 0.22 V, and draws half of it from each
output. The resistor ends at the held 0.63 VDD node and carries no DC. The
controlled sources then run within 20 uA of their channel currents.
