# Lag, tail and noise taken at one lock point and used at all

The model bench measured the ring's lag, the pump's tail and the noise records at the lock point of N = 20 alone and the model applied them at every other lock point. The rows are decided elsewhere. On the committed slow parameters the records come from band 1 at 0.4855 V, while bw_min, peaking and jitter are decided at band 2, N = 20, 0.3666 V, where the ring runs on another share of its current and the lag and the noise differ. The jitter of 17.5 ps at slow therefore rested on noise taken at the lock point with the highest bandwidth, the one where the ring's noise is suppressed most.

## Fix

The parameter file now holds sites: a `point BAND VCTL` line followed by the records measured there. The model takes at each lock point the records of the nearest site, on the same band first. The model bench asks the model (`points`) which lock points decide bw_max, bw_min, peaking and jitter, measures the lag and the tail at each of them and the noise at the jitter's, and repeats until no deciding point lacks its own records, for at most three passes. Files without sites are read as before, so the logic bench's parameter files still serve.
