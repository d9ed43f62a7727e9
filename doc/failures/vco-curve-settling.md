# Tuning-curve points taken before the ring settled

The vco bench stepped vctl through five points a band and measured 16 cycles starting 5 cycles after each step, which is 2.5 to 22 ns depending on the band. The ring does not follow vctl that fast. At typ on band 0, a step from 0.5 to 0.75 V left the frequency 0.31% high 20 ns later and within 0.03% only after 27 ns, and a step from 0.25 to 0.5 V needed about 10 ns to come within 0.05%. The tail is close to a single exponential of 1.5 to 2 ns at the window's fast end and 3 to 4 ns at its slow end, where the tuned current is smallest, and it is the same at slow. Fitting an exponential to a hold of 10 ns and extrapolating was tried and missed by up to 1.4%, because the first few nanoseconds hold a second, faster mode. Besides this, the corrector's integrator moved the ring for about 0.3 µs while it ran on vring, so the loop's preset at slow came from points 0.45% off.

The bench now runs each band as a staircase that starts at the window's slow end, steps down to the fast end and returns to the slow end. Every hold lasts until a step of the expected gain has decayed to 0.05% with the time constant of its level, and the frequency is then taken over the last two ck periods. The slow end is visited first from the operating point and last from below, and the difference of the two visits is the band's settling error, so the bench fails when it exceeds 0.1%. The turnaround at the fast end is measured twice, 3.6 ns apart, for the same purpose. Requested points between the simulated ones come from the polynomial through them. A run at typ that went back up over every point showed that the slow end is the worst place, with differences of 0.023% to 0.083% over the sixteen bands against at most 0.031% at the points inside the window.
