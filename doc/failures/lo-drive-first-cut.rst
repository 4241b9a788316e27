LO drive: overlap from the outputs, and a transmission-gate split
=================================================================

The first lo_drive took each phase's falling edge from the other phase's
output: LOP = NAND(A, LON) and LON = NAND(B, LOP), each NAND followed by two
inverters into the quad gates. The hold therefore ran through the slow,
heavily loaded outputs and three more stages, which made each high phase about
150 ps longer at ss_cold (1.14 V, -20 C). With a 255 ps half period the low
phase vanished, and in a transient of lo_drive into the mixer with OP/ON held
LON never fell below 1.12 V at ss_cold (LIP to LOP took 305 ps). The fix is
the usual cross-coupled NOR pair on the predrive nodes followed by one
inverter: its lows never overlap, so the outputs overlap high by about one
NOR delay, and the crossing stays at 0.95 to 0.98 VDD at every corner.

The anti-phase path first held a transmission gate in place of one inverter,
to match the two-inverter in-phase path. At ss_cold the gate is nearly off at
mid-rail (VGS about 0.57 V against a threshold near 0.5 V), so that path was
far slower, and the quads' commutation duty fell to 16 to 29% with a 52% pin.
The split inverters were also too small for the NOR inputs (3u/6u into 56 um
of gate), with edges near 150 ps. The fix is a ratio-matched split: one
inverter with extra gate load against two, tapered into the NOR inputs, which
holds the commutation duty within 2% of the pin's at every corner in the same
testbench.
