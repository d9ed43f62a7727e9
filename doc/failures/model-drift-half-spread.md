# Ring drift reported as a half-spread

The ring drift bench reported h = |f(125 °C) − f(−40 °C)|/(f(125 °C) + f(−40 °C)) and applied it as ±h in the search inequality. A part calibrated at one end of the temperature range and run at the other is (1 + h)/(1 − h) away from its calibration, about twice h, so the inequality passed with half the drift that a part sees. With the first ring's 4.3% at the window's fast end and 16.4% at its slow end the ratios are 1.09 and 1.39, and the second condition gives 1.047 against 1 at r = 1.22 and s = 0.52, where the half-spread gave 0.877.

## Fix

The bench prints the end-to-end ratio D = f(−40 °C)/f(125 °C) at each point and process, and the larger of D and 1/D at each end of the window. The conditions are (1 + m − q)/D_fast ≥ 1 and (1 + m + q)·r·s·D_slow ≤ 1.
