Noise run without device contributions
======================================

The first noise estimate stopped because its .noise runs listed only the
total spectra. ngspice writes the contribution of each device only when the
analysis is given its points-per-summary argument.

Both noise runs of the conversion bench now end in ``1``, and the estimate
refuses a listing whose device contributions do not add up to the listed
total within 1%.
