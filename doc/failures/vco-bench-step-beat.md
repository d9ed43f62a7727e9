# Tuning-curve periods that beat against a coarse time step

Taking 20 steps a period instead of 40 halves the cost of a fast point, and band 0 at the window's fast end at fast then read 0.27% under its frequency at 80 steps a period, which the range rows can carry. Below about 1 GHz the same rule gave steps of 40 to 220 ps, and single periods then beat against the step. In runs of 60 to 150 ns by hand, their rms spread was 0.55% on band 0 at the window's slow end at typ (54 ps steps), 0.3% at slow and 0.2% at fast, and 1.6% on band 15 at the slow end at typ (216 ps). Windows of three to five periods then differed by up to 0.3% on points that had settled, which is as large as the tail that the settling check has to find.

The spread was 0.02% with steps of 27 ps and 0.12% with 40 steps a period on band 15 (108 ps), so the beat grows with the step itself and not only with the step's share of the period. The vco bench now takes 20 steps a period but shortens any step over 30 ps to 30 ps, to at most 40 steps a period. Points under about 1.3 GHz therefore still take close to 40 steps a period, which costs little there, because each step of a slow point already takes several Newton iterations at its sharp edges (band 15 at the slow end took 28 s at 20 steps a period and 31 s at 40).
