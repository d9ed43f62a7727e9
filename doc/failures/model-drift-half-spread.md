# Ring drift reported as a half-spread

The ring drift bench reported h = |f(125 °C) − f(−40 °C)|/(f(125 °C) + f(−40 °C)) and applied it as ±h in the search inequality. A part calibrated at one end of the temperature range and run at the other is (1 + h)/(1 − h) away from its calibration, about twice h, so the inequality passed with half the drift that a part sees. With the first ring's 4.3% at the window's fast end and 16.4% at its slow end the ratios are 1.09 and 1.39, and the second condition gives 1.047 against 1 at r = 1.22 and s = 0.52, where the half-spread gave 0.877.

## Fix

The bench prints the end-to-end ratio D = f(−40 °C)/f(125 °C) at each point and process, and the larger of D and 1/D at each end of the window. The conditions are (1 + m − q)/D_fast ≥ 1 and (1 + m + q)·r·s·D_slow ≤ 1.

`make ring-drift` on the schematic of this revision (band 8 with the bias block, 294 s of CPU):

| Point of the window | tt | ss | ff |
|---|---|---|---|
| fast end | 0.931 | 0.918 | 0.949 |
| middle | 0.857 | 0.833 | 0.883 |
| slow end | 0.719 | 0.720 | 0.741 |

The ring runs faster hot at every point. The largest spreads are 1.089 at the fast end and 1.391 at the slow end, so with r = 1.22 and s = 0.52 the first condition holds (1.033) and the second fails (1.048).
