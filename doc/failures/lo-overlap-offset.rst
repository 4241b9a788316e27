LO overlap and the untrimmed offset
===================================

With lo_drive in the channel, one mismatch sample (sample 2) read an untrimmed
offset of 35.1 mV at tt, 44.3 mV at ss_cold and 25.0 mV at ff_hot, where the
other samples stayed within 11 mV. At ss_cold its untrimmed run also failed
the 0.1 mV settle check (44.17 against 44.37 mV), because the mean of the four
held states, where the run starts, was 14.9 mV. Both quad switches of a pair
conduct through the LO overlap (98 ps above VDD/2 at each crossing at ss_cold,
about 38% of the period), and the gm devices' current then divides by the
quad devices' mismatch, which no held state shows. The same sample and draws
read 32.9 mV with an overlap of 67 ps and 27.1 mV with LOP and LON taken as
ideal followers of LIP crossing at mid-supply, so the overlap added about
17 mV to that sample.

The fix shortens the overlap without more drive current. The crossing had
margin (0.98 VDD at ss_cold against the 0.89 VDD that the gm pair needs), so
the final inverters now pull down harder than they pull up (32u/28u against
20u/40u). That gives 73 ps above VDD/2 at ss_cold and 53 ps at tt, with the
crossing at 0.92 VDD at ss_cold and the drive current unchanged within
0.03 mA. A wider NOR stage shortened the overlap as much but added 0.75 mA,
which the supply row cannot carry. The offset bench also takes up to two
further windows when a window's halves disagree, so that such a sample still
settles.
