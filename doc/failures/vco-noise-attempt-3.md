# vco: thermal noise of the sources into vring (jitter, attempt 3)

The model bench gave 13.6 ps of jitter from the ring's bias and mirrors at slow and 11.1 ps at typ, against the 5 ps that the plan budgets for this source at slow. A `.noise` breakdown of the current into vring at the worst lock point at slow (band 1, vctl 0.5506 V, vring held at 0.811 V), with each group's density run through the model on its own, gave these shares.

| Group | Devices | Jitter alone at slow (ps) | Flicker part (ps) |
|---|---|---|---|
| icore termination | xmb | 7.6 | 6.5 |
| fixed sources | xmf0 to xmf2 | 6.4 | 5.4 |
| PMOS outputs | xmtp1 to xmtp13 | 5.1 | 2.3 |
| PMOS diode | xmtp0a to xmtp0m | 5.0 | 2.2 |
| NMOS mirror | xmtn0, xmtn1 | 4.5 | 2.1 |
| bias block | xbias | 3.7 | 1.5 |

## Change

The gate of the fixed sources is filtered from icore by 0.8 MΩ and 20 pF of cap_cmim to vdd, a pole near 10 kHz. A MOS capacitor was not used because its gate leakage through the resistor would offset icf by millivolts. The vco has no enable, so the filter's bypass is timed from icore itself: a small copy of the icore current marks the bias as on and charges a 0.4 pF timing capacitor, and xmbp shorts the resistor until that capacitor has charged. The fixed sources are 2 µm long and degenerated, as in the second attempt. In the tuned path, xmt, the PMOS diode and the outputs carry 2, 6 and 1 times the tuned current, both mirrors are degenerated, and the mirror devices are short enough that the current into vring lags vctl no more than with the unity mirrors.

| Device | Before | After | Reason |
|---|---|---|---|
| xrf (new) | | rppd 0.5 µm x 1540 µm, icore to icf | 0.8 MΩ of the gate filter |
| xcf0 to xcf3 (new) | | cap_cmim 58 µm x 58 µm, icf to vdd | 20 pF, no gate leakage |
| xmbp (new) | | NMOS 2 µm / 0.13 µm, icore to icf | bypass while icore settles |
| xmdp, xmdn, xmip, xmin, xmdc, xcdly, xmdr, xmq1 to xmq4 (new) | | bypass pulse from icore | the vco has no enable |
| xrsf (new) | | rppd 4 µm x 17.5 µm, vdd to fsrc | 1.15 kΩ, about 85 mV at 75 µA |
| xmf0 to xmf2 | 8 µm / 0.5 µm on icore | 79.5 µm / 2 µm, 6 fingers, on icf from fsrc | long for flicker, wide so that vdsat and the drop fit above vring |
| xrs | rppd 1 µm x 4.5 µm | rppd 1 µm x 2 µm | R1's width, half the resistance for twice the current |
| xmt | 52 µm / 0.5 µm, 4 fingers | 104 µm / 0.5 µm, 8 fingers | twice the current, gm·Rs still near 4 |
| xrsn0, xrsn1 (new) | | rppd 8 µm x 10 µm and 12 µm x 5 µm under xmtn0 and xmtn1 | about 100 mV at the fast end |
| xmtn0 | 52 µm / 2 µm, 4 fingers | 78 µm / 1.5 µm, 8 fingers | shorter for a smaller load on tn |
| xmtn1 | 52 µm / 2 µm, 4 fingers | 234 µm / 1.5 µm, 24 fingers | x3, so the PMOS diode carries six times the output current |
| xrsp0 (new) | | rppd 12 µm x 5 µm, vdd to tpd | a sixth of xrsp |
| xmtp0a to xmtp0m | 16 µm / 1 µm, 2 fingers | 258 µm / 0.5 µm, 24 fingers, from tpd | six output units each |
| xrsp (new) | | rppd 4 µm x 10 µm, vdd to tps | 667 Ω |
| xmtp1 to xmtp13 | 16 µm / 1 µm, 2 fingers | 43 µm / 0.5 µm, 4 fingers, from tps | low vdsat under the degeneration, small load on tp |

xmb, the comparator tails, the ring, its banks and the output stage are unchanged, and so is the current drawn from icore. A version with the mirrors at 0.75 µm and 1.5 µm gave 0.1 ps less but lagged vctl by 8.3 ns instead of 4.5 ns at 2 MHz, which raised bw_max at slow to 2.40 MHz.

## Figures

The figures after the change come from the model bench run by hand at typ and slow on revision f488960 (`python3 benches/model.py --corner typ` and `--corner slow`, schematic). Those before are the model bench's figures at revision a5bf7c0 in the README. The jitter is the model's integral from 10 kHz to 25 MHz at its worst lock point, so it is an estimate from simulated sensitivities and device noise.

| Figure | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| jitter_ps | 13.4 | 8.79 | 17.0 | 11.67 |
| jitter_bias_ps | 11.1 | 4.33 | 13.6 | 5.90 |
| jitter_r1_ps | 5.9 | 6.07 | 7.7 | 7.76 |
| jitter_ring_ps | 3.6 | 3.64 | 4.7 | 4.94 |
| jitter_rs_ps | 2.5 | 1.87 | 3.4 | 2.45 |
| jitter_pump_ps | 2.2 | 2.22 | 3.3 | 3.28 |
| bw_min_mhz | 1.40 | 1.42 | 1.52 | 1.53 |
| bw_max_mhz | 1.72 | 1.90 | 2.27 | 2.37 |
| peaking_db | 0.78 | 0.81 | 0.64 | 0.67 |
| lock_time_us | 7.44 | 7.62 | 8.06 | 7.94 |
| area_um2 | 43 409 | 65 930 | | |

The model bench took 1095 s of CPU at typ and 988 s at slow. After these runs xrsn1 and xrsp0 were redrawn from 24 µm x 10 µm to 12 µm x 5 µm, because the ring's layout could not place a substrate tap beside the wider shape. Their resistance rises by 3%, and the static deck's estimate of the bias line at slow by 0.2%.

The load on vctl beside the filter's C2 rose from 0.23 pF to 0.37 pF at slow (c2 0.668 pF against 0.809 pF in the model's parameter files), because xmt is twice as wide. With the old load and the old lag in the same parameter file, bw_max at slow is 2.29 MHz instead of 2.37 MHz. The transfer from vctl to the current into vring, taken by `.ac` on the noise bench's static deck at the slow lock point (band 1, vctl 0.549 V), is given below.

| Figure | before | after |
|---|---|---|
| di/dvctl (µA/V) | 338 | 337 |
| -3 dB point (MHz) | 56 | 63 |
| phase at 2 MHz (degrees) | -3.28 | -3.24 |
| current into vring at vctl 0.25 V and vring 0.92 V, 125 °C and -40 °C (µA) | 211, 234 | 209, 230 |

After the change the bias source at slow (5.9 ps) splits as follows: xrsp 3.0 ps, the PMOS outputs 2.8 ps, xmf0 to xmf2 2.2 ps, xrsf 2.1 ps, the NMOS mirror 1.8 ps, the PMOS diode 1.6 ps, xrsn0 and xrsn1 1.5 ps, the gate filter 0.7 ps, and xmb and the bias block 0.3 ps together. Most of it is the thermal noise of the devices and resistors that deliver the ring current within the 0.22 V between vdd and vring at the slow corner's fast end.

The bypass was checked in a transient of the bias and vco blocks with vring held at vdd - 0.3 V and vctl at 0.45 V, en rising at 1 µs. The current into vring settles within 1% 2.7 µs after en at typ, 2.9 µs at slow and at fast, 4.4 µs at slow and -40 °C and 3.4 µs at fast and 125 °C (5.2 µs before the change, where the bias block itself creeps). byp falls 4.0 µs (fast), 6.9 µs (typ) and 10.7 µs (slow) after en.

## Status

The jitter row is met at typ and slow on the model (8.79 ps and 11.67 ps against 12 ps), but the bias line is 5.9 ps against its 5 ps budget. bandwidth_high at slow is missed further (2.37 MHz). A static deck of the bias, vco and dcc with vring held found no operating point at ss, 1.14 V and -40 °C at three of four control points, where the circuits before the change converge. It converged with an 80 kΩ xrf, so the 0.8 MΩ node is the suspect. The fast corner and the crossings were not run with the change.
