# vco: output path limits band 0 at slow and cold

Band 0 must reach 1190 MHz at the window's fast end on the extracted ring at slow and at slow_cold (ss, 1.14 V, -40 °C). With the first drawing's extraction ratio of 0.67 at band 0, the schematic must give about 1780 MHz at both. The ring with starved pull-downs gave 1587 MHz at slow.

## Ring stages

Every ring device was drawn as one finger, so its whole drain sat on the ring node. At two fingers the drain on the node is halved, and band 0 gained about 7% at every corner. The figures are from the vco bench on the schematic (`signoff sim signoff/enaclk.toml vco --corner NAME`, and `python3 benches/vco.py --corner slow_cold` by hand).

| Figure | typ | slow | fast | slow_cold |
|---|---|---|---|---|
| fmax_mhz, one finger | 1983 | 1587 | 2538 | |
| fmax_mhz, two fingers | 2121 | 1705 | 2707 | 1574 |
| fmin_mhz, two fingers | 215.5 | 188.4 | 280.4 | 136 |
| overlap_pct, two fingers | 83.62 | 74.46 | 89.26 | 83.6 |
| x_min to x_max, two fingers | 0.774 to 0.918 | 0.808 to 0.942 | 0.748 to 0.896 | 0.749 to 0.898 |
| raw duty at the window's ends (%), two fingers | 41.83 to 55.55 | 43.55 to 59.48 | 41.59 to 53.86 | 44.47 to 80.76 |
| CPU of the bench (s) | 169 | 160 | 174 | 249 |

At slow_cold the raw duty of 80.76% at band 0's fast end shows that the output path is near its limit there.

## More ring current

A fourth fixed unit (xmf3, 25 µA) on the two-finger ring raised band 0 at slow to 1786 MHz (hand run below). At slow_cold the ring node ran at 1665 MHz, but ck stopped. The first comparator's output oa swung from 0.01 to 0.93 V around a mean of 0.36 V, and ia did not follow. The unit was not kept.

## Output path with wire loads

The output path carries no estimated wire load. Estimates below the first drawing's extraction (s1, s2 and s3 6 fF, da, oa, db and ob 5 fF, ia and ib 10 fF, ckb 4 fF and ck 2 fF, against 8.6 to 21.7 fF, 6.8 to 8.4 fF, 13.1 to 13.5 fF, 5.7 fF and 3.3 fF of route on that extraction) were added to the four-unit ring, and the output path was resized to carry them. Each case is a hand run of the ring with the bias block and the vco bench's loads, band 0 at 0.25 V, 20 or 30 ns from the operating point at a 10 ps step, on the schematic. ck's frequency is taken over the run's second half. "Stops" means no ck edge there or missing edges, and the ring node's frequency is then given in parentheses.

| Output path | slow (MHz) | slow_cold (MHz) | fast (MHz) |
|---|---|---|---|
| as drawn, with wire loads | stops (1726) | | |
| second stages, ck driver and their dummies at twice the width | 1737 | stops (1589) | |
| the above and comparator tails of 8 units | | stops (1589) | |
| the above and mirror loads at 2 µm | | stops (1587) | |
| the above and the pairs at 4 µm | stops (1713) | 1576 | stops (2686) |
| the above with a fifth fixed unit | | stops (1660) | |
| the above and second stages at four times the width | | stops (1661) | |
| pairs at 6 µm, mirror loads at 3 µm, tails of 12 units, five fixed units | | stops (1655) | |
| pairs at 4 µm and slicers at twice the width | | 1406 | |
| three fixed units, tails of 8 units, pairs at 3 µm, mirror loads at 2 µm, second stages at twice the width | 1642 with edges missing | stops (1481) | |

At slow_cold the comparators' PMOS pairs take their inputs at 0.42 to 0.5 V, and their common source sits within 30 to 70 mV of vdd, so the tail units run in triode and the pair's own Vsg sets the current. Wider pairs give more current but load s1, whose swing then shrinks (0.20 to 0.88 V with 4 µm pairs), and the ring slows through the slicers. The mean of oa moves with the ratio of pair to mirror load in opposite directions at slow and at slow_cold (0.77 V at slow and 0.60 V at slow_cold with 4 µm pairs and 2 µm loads), so no sizing tried toggled ck at slow, slow_cold and fast together.

## Numerical trap

The model bench at fast on the two-finger ring (`python3 benches/model.py --corner fast`, 462 s of CPU) stopped on band 12 at the window's slow end (0.81 V), where the transient aborted 20 ns in with "timestep too small" at a node of the bias enable's buffer. The dcc bench's search at typ stopped the same way on band 12 at 0.625 V. The fast point alone failed again, passed with the one-finger ring, and passed with two fingers on the PMOS alone or on the NMOS alone, so the failure is numerical and moves with the ring's nodes, as the one the pull-down sources' wire loads removed.

Two fingers on the PMOS alone keep most of the gain. Band 0 at slow reached 1669 MHz on the vco bench, and both points above ran through. The model bench at fast ran through on that ring (1002 s of CPU) with bw_min_mhz 1.187, bw_max_mhz 1.734, peaking_db 1.055, jitter_ps 11.52 (an estimate from simulated sensitivities and device noise) and cross_lock_lost 0. It was not run at typ or slow.

| Figure (PMOS at two fingers) | typ | slow | fast | slow_cold |
|---|---|---|---|---|
| fmax_mhz | 2075 | 1669 | 2649 | 1534 (hand run) |
| fmin_mhz | 216.6 | 189.6 | 282.1 | |
| overlap_pct | 84.23 | 75.53 | 89.53 | |
| x_min to x_max | 0.800 to 0.937 | 0.837 to 0.964 | 0.770 to 0.913 | |
| raw duty at the window's ends (%) | 40.4 to 53.79 | 42.04 to 57.36 | 40.32 to 52.41 | |
| CPU of the bench (s) | 179 | 155 | 171 | |

The vco bench ran here by hand with one ngspice process (`python3 benches/vco.py --corner NAME` with its workers set to one), and slow_cold is a 30 ns hand run of band 0 at the window's fast end.

## Status

The ring keeps two fingers on its PMOS and one on its NMOS. Its output path is as drawn, with no wire loads, and its fixed current stays at three units. Band 0 reaches 1669 MHz at slow and about 1534 MHz at slow_cold on the schematic, short of about 1780 MHz at both. Further ring speed needs an output path that toggles at about 1.8 GHz at slow_cold with its wiring, and the comparators' PMOS pairs at the ring's low common mode are its limit.
