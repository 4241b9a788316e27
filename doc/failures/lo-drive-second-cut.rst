LO drive, second cut: pin skew, lock contention and a stretching NOR
====================================================================

The second lo_drive receives LIP and LIN in two matched inverters and takes
both phases from their crossing. Three designs failed on the way, each in the
drive testbench (lo_drive into the mixer quad, outputs held at VCM, nominal
devices, pins with a 2% duty error in both senses and 10 ps of skew).

Two plain matched chains, one a pin, passed the pins' skew straight into the
duty. Each output crossing followed the later of the two pins one NOR delay
on, so 10 ps of skew became about 2% of duty (a residual of -2.0 to -2.4
points). A lock of cross-coupled inverters at a quarter of the input size
still passed about 60% of it. The fix is a cross-coupled NMOS lock at about
the input NMOS width, which averages the two pins' edges. Followers from the
other pin in place of a lock left the residual at -1.5 to -2.0 points,
because they are weak near mid-rail.

With both pins held low, as the first capacitance reading of the testbench
held them, the symmetric lock sat at its unstable point, and the pin
capacitance read -2 to -19 fF. The input PMOS is now three times the NMOS,
which keeps that state stable, and the testbench reads each LO pin with the
other at the opposite level, as a clock source holds them.

With the first cut's NOR overlap stage, the duty error at the quads was 1.76
times the pins' at ss_cold (7.0 points for 4), because RP and RN never
finished their short high pulses before the next edge. Dropping the NOR's
cross-coupled pull-downs and widening the signal pull-down to 12 um brought
the ratio to 1.10.

The cell that met the nominal corners still missed over the mismatch samples
at ss_cold: its own duty error reached 0.94% against 0.5%, in three samples
of five. One-sigma steps of each device's mismatch at ss_cold traced it to
the input PMOS. The kit's length mismatch (about 2 nm a device, not scaled by
area) moves a minimum-length PMOS's current by about 1.9% a sigma, which
moved the duty by 0.17% a sigma, and the lock does not average it. Widening
the lock or either input device moved the skew's share of the duty at ss_cold
and ff_hot together, about 0.5% apart, so no single width fitted both
corners. The input inverters are now drawn at 0.2 um, which halved both the
mismatch sensitivity and the gap between the corners. The NOR stage still
passed the pins' duty error on with a gain of 1.14, because RP and RN are
still rising at the next fall, so the driver pull-downs went from 32 to 20 um
to load them less and the upper NOR PMOS from 32 to 48 um. The gain is now
1.04, the own error 0.13 to 0.33% over the samples, and the cell draws about
95 uA less. A cross-coupled PMOS lock, a keeper on RP and RN, a swapped NOR
stack and NOR pull-downs returned to the other phase all made the gain or
the skew term worse.

The samples of the fresh-clone CI run of 5d06eae are other draws, because
chop_drive's new devices come earlier in the netlist and take other random
numbers for the same seeds. Their I cells read 0.12 to 0.33% and their Q
cells 0.15 to 0.59%, so the row over both cells of five samples is still
missed (signoff/pending). The spread of the residual over those ten cells is
about 0.2% a sigma, and holding 0.5% over ten draws needs about 0.15%, which
means longer or wider input devices, at the cost of pin capacitance (0.25 um
with 42 um PMOS read 135 fF), or a duty trim.
