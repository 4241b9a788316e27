CI over its budget on a slower machine
======================================

With the model, the logic and its flow in place, a clean-clone CI run took
34 min 36 s and 191.6 CPU-minutes on 8 cores of an Intel Xeon at 2.0 GHz,
against a budget of 30 minutes and 200 CPU-minutes. The benches that had not
changed took about 1.9 times the CPU of the earlier runs (start-up 1366 s
against 605 s), so the machine, not the new benches, made most of the
difference. The new benches added about 8 CPU-minutes (chop, sar_rtl,
sar_flow and the two new planted faults).

Running eight simulations at once in place of six brought the wall time to
31 min 40 s but the CPU to 210.8 minutes, because each simulation ran about
15% slower beside seven others. Shortening the trimmed offset window from 18
to 24 to 12 to 18 chopper periods saved less than that slowdown cost.

The fix is in the conversion bench, which took 2800 CPU seconds for three
0.77 us transients. Each RF phase now runs in its own 0.21 us transient that
starts at the output the model predicts for it, and its points fell from
161,000 to 87,000 at tt. The next clean-clone run took 25 min 39 s and 174.2
CPU-minutes with eight simulations at once, and its gain agreed with the long
run within 0.019 dB at every corner.
