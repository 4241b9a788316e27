Operating point with both quads half on
=======================================

The first trim table read a ladder current of 25.5 uA and a 1.87 mV step at
tt, and the mixer tail carried 1.67 mA. The LO and chopper pulses started with
a negative delay, so at t = 0, where ngspice takes the operating point, every
LO and chopper line sat at mid-supply. Both quads were half on, the mixer tail
fell into triode at 84 mV, and OP/ON sat 53 mV below VCM.

The pulses now start at their first level and cross mid-level 50 ps later,
with the RF phase referred to that edge. The operating point then holds both
quads (LON and CHN high), and the table at tt reads 22.3 uA and a 1.55 mV step,
within 1.5% of 2 Rf I_ref / 64 (offset bench, sample 1).
