Clock drive cells and the CPU of a channel transient
====================================================

With the first lo_drive (28 transistors) and chop_drive (77) in the channel,
one RF phase of the conversion bench took 528 s of transient time at tt
(81,753 points), against about 250 s before. A 30 ns cut of the same deck
split the cost. Ideal followers of the pins in place of both cells took
29 s and 8,102 points, the real lo_drive alone 52 s and 11,579 points (its
staggered internal edges add points), and the real chop_drive alone 45 s and
8,131 points. Every transistor adds to the cost of every step whether it
switches or not, and chop_drive's idle divider and its dummies were most of
it. In the offset bench, whose RF input is at rest, lo_drive alone doubled
the transient time (46 s against 23 s in 30 ns).

The fixes are in the cells and in the simulator's tolerance. chop_drive was
redrawn in 39 transistors, with E-TSPC divider stages and a MIM dummy on CIN,
which brought the 30 ns cut from 86 s to 60 s. lo_drive lost its gate-load
dummies to MIM capacitors and its separate divider clock inverter (LOC is now
the in-phase path's first node), 18 transistors in all. The transient
tolerance trtol was raised from the default 7 to 100, each step checked on
the same decks at tt: 40 against 7 moved the conversion gain from 23.823 to
23.835 dB and halved the transient time, and 100 against 40 moved it from
23.842 to 23.834 dB and an untrimmed offset from 4.337 to 4.323 mV in three
quarters of the time. The start-up bench stops at checkpoints from 2.4 us
once every common-mode node has settled, but its check reads raw values, which
the chopper's spikes keep about 20 mV from their means on OP/ON, so in the CI
runs every start-up run went on to 4 us. The offset windows are four and six
periods shorter, with further windows for a sample that is not settled, and
the divider-mode transients run inside the conversion bench, which signoff
dispatches first, and not in a bench of their own.
