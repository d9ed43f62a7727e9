# vco: holding the off banks' bottom plates (attempts 1 and 2)

With a band bit low, the bottom plate of each of that bit's three capacitors floats behind its off switch. It starts from the operating point and settles only through the switch's leakage, so the off load, and the ring's frequency with it, creeps for microseconds after power-up and after every band change.

## Attempt

A long NMOS (0.15 µm by 10 µm, gate at the inverted band bit) was placed across each of the twelve capacitors, from the ring node to the bottom plate. On an off bank it is on and ties the plate's mean level to the node's, and its resistance of a few hundred kilohms was meant to stay far above the capacitor's reactance at the ring frequency. On an on bank its gate is low and it is off. Four minimum inverters made the inverted bits inside the cell.

## Result

Both runs below are hand runs of the ring with the bias block and its loads at slow, band 0 (every bank off), vctl held at 0.4484 V, 1.1 µs from the operating point at a 10 ps step, on the schematic with the pull-down sources of the second cut. The frequency is the mean over each window of ck's rising edges.

| Figure | plates floating | plates held |
|---|---|---|
| ck from 0.2 to 0.3 µs (MHz) | 1253.657 | 560.245 |
| ck from 1.0 to 1.1 µs (MHz) | 1254.112 | 560.237 |
| change between the windows | +0.036% | -0.0014% |
| plate of bit 0 on n2, 0.25 to 0.3 µs and 1.05 to 1.1 µs (V) | 0.198 to 0.248 | 0.344 to 0.344 |
| plate of bit 3 on n2 (V) | 0.206 to 0.256 | 0.416 to 0.414 |
| CPU of the run (s) | 439 | 468 |

The creep is gone, but band 0 runs at less than half its speed. Each holder has about 1.5 µm² of gate, whose channel capacitance sits between the ring node and a gate held at a steady level, so every node carries four such loads. The holders must add at most a few femtofarads to a ring node while still settling the plate within a search window. A minimum-size device biased in weak inversion was tried next, since rppd would need millimetres of length for that resistance.

## Attempt 2

Each long holder was replaced by a minimum NMOS (0.15 µm by 0.13 µm) across the same capacitor, with its gate on the mid-swing reference (about 0.37 V at slow), so no inverted band bit is needed. It conducts in weak inversion whenever the lower of its two ends is near vss. The same run as above, on the ring with the pull-down sources' wire loads, gave:

| Figure | plates held by minimum devices |
|---|---|
| ck from 0.2 to 0.3 µs (MHz) | 1225.343 |
| ck from 1.0 to 1.1 µs (MHz) | 1225.634 |
| change between the windows | +0.024% |
| plate of bit 0 on n2 (V) | 0.400 to 0.402 |
| plate of bit 3 on n2 (V) | 0.368 to 0.405 |
| CPU of the run (s) | 418 |

A 40 ns run of the same point without holders ran at 1253.6 MHz, so the minimum devices cost 2.3% of band 0's speed, and the creep fell only from 0.036% to 0.024%. The largest plate still moved by 37 mV, because a weak-inversion current cannot charge 90 fF within a microsecond. Neither attempt was kept, and case_bank_float stays open. A holder that settles the plate within a search window with under a femtofarad of load would need a switched bias that is strong only for a short time after each band change.
