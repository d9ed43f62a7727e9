# Tuning-curve points read before the start from the operating point had settled

The vco bench now runs every point of a curve as its own transient from the operating point at its vctl. At that operating point the ring is still, so vring and the tuned mirror sit away from their running levels. A 120 ns run of band 0 at the window's slow end at typ was 1.29% fast 5 ns after the start, 0.31% fast at 12 ns, 0.11% at 21 ns and within 0.05% only after about 28 ns. The tail is close to an exponential of 9 ns, more than twice the time constant of the tuned mirror seen in the staircase. Band 15 at the same vctl was within 0.03% at 20 ns.

Two windows of two periods each, one after the other, differ by about a quarter of the remaining error on a 9 ns tail, so a check of adjacent windows passed points that were still 0.1% off. The check now compares the last window with one that ends a whole tail earlier (4.5 ns at the fast end to 9 ns at the slow end), and the start lasts three such tails. A point whose windows differ by more than 0.05% is run again with a start 1.6 times longer, and fails above 0.1%.
