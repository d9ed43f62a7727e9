# Lag, tail and noise taken at one lock point and used at all

The model bench measured the ring's lag, the pump's tail and the noise records at the lock point of N = 20 alone and the model applied them at every other lock point. The rows are decided elsewhere. On the committed slow parameters the records come from band 1 at 0.4855 V, while bw_min, peaking and jitter are decided at band 2, N = 20, 0.3666 V.

The noise in particular changes along the control window. At slow, with noise measured at band 2, 0.3666 V alone, the worst jitter came out 15.2 ps at that point. With noise measured at band 1, 0.5506 V as well and blended in vctl between the two, the jitter rose steadily with vctl from 15.2 ps to 17.0 ps, and the worst moved to the lock point of the highest bandwidth, against the plan's expectation that jitter is worst where the bandwidth is lowest. A single measured point therefore sets the jitter row by where it happens to lie.

## Fix

The parameter file now holds sites: a `point BAND VCTL` line followed by the records measured there. The model blends each record linearly in vctl between the nearest sites below and above each lock point, since the records follow vctl and hardly the band (at typ the lag was 3.268 ns on band 11 at 0.4457 V and 3.256 ns on band 5 at 0.4478 V). The model bench asks the model (`points`) which lock points decide bw_max, bw_min, peaking and jitter, measures the lag and tail at each of them and the noise at those of bw_max, bw_min and jitter, and repeats until no deciding point lacks its own records, for at most three passes. A record measured within 5 mV of a point's vctl serves it. Files without sites are read as before, so the logic bench's parameter files still serve.

| Figure (model bench, schematic) | slow | typ |
|---|---|---|
| sites | 2 | 2 |
| jitter (ps, estimate) | 17.0 | 13.4 |
| its lock point | band 1, N = 18, 0.5506 V, calibrated at -40 °C | band 11, N = 10, 0.4457 V, calibrated at -40 °C |

At typ the worst jitter lies 2.1 mV from the site at band 5, 0.4478 V (bw_max), which serves it. A run that still asked for the lag on the jitter's own band measured it there as well, which moved the jitter by 0.001 ps.
