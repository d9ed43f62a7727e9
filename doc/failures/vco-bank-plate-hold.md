# vco: holding the off banks' bottom plates (attempts 1 to 3)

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

## Attempt 3

A weak PMOS was placed from each bottom plate to vdd (xmh00 to xmh23, W = 0.15 µm), with its gate on the band bit that drives the bank's own switch. While the bank is off the holder is on and keeps the plate at vdd, where the off switch's drain junction has its smallest capacitance, and the bank's capacitor stands between its channel and the ring node. While the bank is on the holder is off. Its resistance at 50 mV across it is 109 kΩ per µm of length at slow and 50 kΩ per µm at fast. The lengths (11, 5, 2.4 and 1 µm for bits 0 to 3) put R·C·2πf near 10 or more at fast, where R is lowest, at the lowest frequency at which each bit is off, estimated from band 15's 279 MHz at the window's slow end.

The runs are those of the attempts above (slow, band 0, vctl held at 0.4484 V, 10 ps step, schematic), on the ring with the starved pull-downs of this branch. The floating column is attempt 1's, whose plate means are over the last 50 ns of each window.

| Figure | plates floating | every plate held | bit 3's plates held |
|---|---|---|---|
| ck from 0.2 to 0.3 µs (MHz) | 1253.657 | 1103.415 | 1251.904 |
| ck from 1.0 to 1.1 µs (MHz) | 1254.112 | 1103.416 | 1252.125 |
| change between the windows | +0.036% | +0.0001% | +0.018% |
| plate of bit 0 on n2, mean over each window (V) | 0.198 to 0.248 | 1.103 to 1.104 | 0.192 to 0.243 |
| plate of bit 3 on n2 (V) | 0.206 to 0.256 | 1.052 to 1.053 | 1.052 to 1.052 |
| CPU of the run (s) | 439 | 495 | 456 |

Holding every plate stops the creep, but band 0 runs 12% slower. 40 ns runs of the same point put the cost on the long holders: with bit 0's holders alone ck ran at 1168.2 MHz, with those of bits 1 and 2 at 1178.0 MHz, with those of bits 2 and 3 at 1226.0 MHz and with bit 3's alone at 1250.9 MHz, against 1253.6 MHz with none. A holder of 11 µm has about 1.6 µm² of channel on a plate whose capacitor is 10.9 fF, and at the ring frequency that channel is not isolated by the holder's resistance, since the channel's capacitance is spread along it. The resistance that R·C·2πf asks for grows with the length, so does the channel, and no size of a single device meets both.

The plate also swings with the node through its capacitor. With every plate held, the plate of bit 3 on n2 ran from 0.59 to 1.46 V at slow with vdd at 1.14 V, so the holder's drain junction conducts at the peaks (the plates' means sit 40 to 90 mV below vdd) and the off switch sees up to 1.46 V across it, above the supply.

A band change from 15 to 0 at 100 ns (same deck, 600 ns, 252 s of CPU) settled as below. The final frequency is 1103.418 MHz, and bit 0's plate is the last to settle, with a time constant of about 30 ns.

| Time after the change (ns) | 0 | 20 | 40 | 60 | 80 | 100 | 120 | 140 | 160 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|
| ck over the next 20 ns, above its final value (%) | 14.0 | 7.6 | 2.8 | 0.89 | 0.32 | 0.12 | 0.048 | 0.020 | 0.008 | 0.002 |

The ring comes within 0.01% of its final frequency about 160 ns after the change, a quarter of a search window. Neither set of holders was kept. The full set costs band 0 12%, which the headroom cannot spare, and bit 3's holders alone halve the creep at a cost of 0.14% while adding the plate's swing above vdd. case_bank_float stays open.
