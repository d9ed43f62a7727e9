# vco: mirror gain multiplied the noise of rs and the mirror diodes (jitter, attempt 1)

The noise bench at the 1000 MHz lock points (typ band 3, slow band 1) gave a rough integrated jitter of 26.7 ps at typ and 29.1 ps at slow, against the 12 ps of the jitter row. Most of it came from the bias and mirrors source (24.2 ps at typ, 25.3 ps at slow) and from Rs (8.6 ps and 10.8 ps). The tuned current reached vring through an NMOS mirror of x2 and a PMOS mirror of x6.5. The noise of Rs and of the NMOS diode therefore entered vring multiplied by 13 in current, and that of the PMOS diode by 6.5, while the reference branch carried only 1/13 of the tuned current. A `.noise` breakdown of the current into vring at typ put the two diodes (xmtn0, xmtp0) at about 60% of it at 1 MHz, half of that flicker.

## Change

Both mirrors are now 1:1, and Rs is shortened by the same factor of 13, so di/dvctl into vring, and with it the tuning, stays as it was. The reference branch now carries the whole tuned current, and the noise of every device in it reaches vring with a gain of 1. The mirror devices are longer for flicker at the same W/L, which keeps the vdsat of the sources into vring.

| Device | Before | After | Reason |
|---|---|---|---|
| xrs | rppd 1 µm x 60 µm | rppd 1 µm x 4.5 µm | same di/dvctl through mirrors of gain 1 |
| xmt | 4 µm / 0.5 µm | 52 µm / 0.5 µm, 4 fingers | 13 times the current at the same vsg, gm·Rs still near 4 |
| xmtn0 | 2 µm / 1 µm | 52 µm / 2 µm, 4 fingers | 13 times the current, longer for flicker, tn below 0.45 V at the fast end |
| xmtn1, xmtn2 | two of 2 µm / 1 µm (x2) | xmtn1 alone, as xmtn0 (x1) | unity NMOS mirror |
| xmtp0 | two units of 8 µm / 0.5 µm | xmtp0a to xmtp0m, 13 units of 16 µm / 1 µm | one diode unit for each unit into vring |
| xmtp1 to xmtp13 | 8 µm / 0.5 µm | 16 µm / 1 µm, 2 fingers | same W/L and vdsat, four times the area for flicker |

The icore termination, the fixed sources, the ring, its banks and the output stage are unchanged. The extra current of the tuned path is about 2 times the tuned current less the 3/13 of it that the old branches drew, which raised the supply current of the noise bench's static deck (vring held at its mean) at the typ lock point from 597 µA to 862 µA, or 0.32 mW.

## Figures

Every figure comes from the schematic, from the vco bench and the noise bench run by hand on the cells with each version of the vco. The densities are the noise bench's records at the lock point. The jitter is integrated from them from 10 kHz to 25 MHz through the loop at N = 20 (Icp 3.6 µA, R1 30 kΩ, C1 40 pF, C2 0.4 pF) with Kvco from the vco bench's curve at the lock point, as in Noise sources of the loop, so it is an estimate from simulated sensitivities and device noise.

The bench's 15 settling cycles before the first kick were too few at both corners. At slow, in both designs, the ring's period still crept up by about 0.8 ps between cycles 15 and 36 of the kick transient. The new design also started 1.6% fast from the operating point, where the old one started 0.9% slow, and at cycle 15 it was still 1 ps short of its final period. The drift biased the vring kick sensitivity and the df/dI of the current step. With 15 cycles the new design showed a ring drift of -562 kHz at slow and a vring kick gain of 0.67 MHz/µA against a step gain of 3.50 MHz/µA, and its ring source rose from 8.7 ps to 11.9 ps. Both designs were therefore run again at both corners with 40 settling cycles, where the drift is below 25 kHz and the two gains agree within 6%. The table gives these runs.

| Figure | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| lock point (band, vctl in V) | 3, 0.4507 | 3, 0.4477 | 1, 0.4875 | 1, 0.4859 |
| Kvco at the lock point (MHz/V) | -1450 | -1477 | -1505 | -1542 |
| df/dI into vring, step and kicks (MHz/µA) | 3.19, 3.08 | 3.25, 3.18 | 4.24, 4.00 | 4.29, 4.04 |
| bias at 100 kHz, 1 MHz (Hz²/Hz) | 8.33e4, 1.44e4 | 1.53e4, 2.90e3 | 8.21e4, 1.71e4 | 1.82e4, 4.19e3 |
| rs at 100 kHz, 1 MHz (Hz²/Hz) | 8.19e3, 1.88e3 | 6.84e2, 1.57e2 | 1.24e4, 3.21e3 | 1.02e3, 2.65e2 |
| ring at 100 kHz, 1 MHz (Hz²/Hz) | 2.48e3, 3.44e2 | 2.31e3, 3.26e2 | 5.08e3, 7.05e2 | 4.95e3, 6.88e2 |
| jitter, bias (ps) | 24.2 | 10.7 | 25.3 | 12.3 |
| jitter, rs (ps) | 8.6 | 2.4 | 10.8 | 3.1 |
| jitter, ring (ps) | 3.8 | 3.7 | 5.3 | 5.2 |
| jitter, r1 (ps) | 5.8 | 5.8 | 7.2 | 7.3 |
| jitter, pump (ps) | 2.2 | 2.2 | 2.9 | 2.9 |
| jitter, total (ps) | 26.7 | 13.1 | 29.1 | 15.8 |

The reference buffer and the divider stay below 0.1 ps.

The tuning at slow (bands 0, 1, 2 and 15, vco bench) moved by less than 5%. Band 0 at the window's fast end went from 1620 MHz to 1632 MHz, band 15 at the slow end from 196 MHz to 194 MHz, k at the fast end from 1.00 to 1.07 /V to 1.05 to 1.12 /V, and k at the slow end from 1.86 to 1.88 /V to 1.89 to 1.91 /V. At typ band 3 moved by at most 1.3% over the window.

## Status

The jitter row is still missed. The best figure is 15.8 ps at slow against 12 ps. What is left of the bias source is mostly the thermal noise of the PMOS sources into vring and of their diode, whose vdsat is fixed by the headroom at slow, and the icore termination with the fixed sources (xmb, xmf0 to xmf2), which were not changed. R1 alone gives 7.3 ps at slow.
