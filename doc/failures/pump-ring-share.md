# Pump: current as a share of the ring's, and the filter resistor's jitter line

The pump took its 3.6 µA from the bias block alone, so Icp·k followed the ring's k, which runs from about 1.1 /V at the window's fast end to 2.2 /V at its slow end. The model bench gave a bandwidth of 1.40 to 1.70 MHz at typ and 1.51 to 1.95 MHz at slow, 2.3% inside bandwidth_high.

## Change

The pump now holds replicas of the ring's two sources at 1/40 of their size. xmfr copies the fixed current from ibias, which is one unit of the bias block's mirror that gives the ring its icore. xmtr and xrt copy the tuned current from vctl, with 40 times the ring's Rs on the same rppd width. Their sum, mirrored by 7/15 to the sourcing half and to the replica leg, is the pump current, so Icp·k ≈ α/Rs with α near 0.013. Across the window and the corners the pump runs from 1.4 to 5.3 µA. The sink's degeneration went from 20 kΩ to 14 kΩ to keep about 80 mV across it at the largest current, and the amplifier tails keep their currents on ibias.

The replica's gate adds less than 1 fF to vctl, because its source follows the gate through 49 kΩ. The model bench measured 0.6308 pF on vctl at typ with the filter's C2, against 0.6303 pF before.

The first ratio, 7/12, put the bandwidth at 1.65 to 1.84 MHz over the whole window at fast (model on the committed fast parameters with the pump table of a hand run of the pump and the bias block), over the 1.6 MHz that bandwidth_high keeps with 20% margin. The NMOS mirror from nsum to pb copies 8 to 17% high, because its output sits at about 0.8 V and its diode at 0.35 V, and the error is larger at fast. Since the ring's own tuned mirror has the same kind of error, it was kept and the ratio was cut to 7/15.

## Figures

The model bench runs at typ, slow and fast (`python3 benches/model.py --corner NAME`, 442 s, 420 s and 436 s of CPU) are on the schematic. Jitter is an estimate from simulated sensitivities and device noise. The before columns are the README's figures and, for the window, the model on the committed parameter files. The window range is every band with five measured points at eleven controls across the window, which covers the lock points of a part calibrated at the other end of the temperature range.

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 1.40 | 1.307 | 1.51 | 1.156 | 1.25 | 1.418 |
| bw_max_mhz | 1.70 | 1.335 | 1.95 | 1.177 | 1.73 | 1.444 |
| bandwidth over the window (MHz) | 1.211 to 3.241 | 1.143 to 1.369 | 1.202 to 2.839 | 0.988 to 1.178 | 1.098 to 3.286 | 1.317 to 1.466 |
| peaking_db | 0.78 | 0.819 | 0.63 | 0.768 | 1.01 | 0.908 |
| jitter_ps | 14.4 | 15.28 | 17.5 | 21.05 | 11.5 | 11.29 |
| lock_time_us | 7.54 | 7.72 | 7.98 | 8.28 | 7.30 | 7.06 |

The shares of the jitter at slow are 16.9 ps from the bias and mirrors, 9.1 ps from R1, 6.8 ps from the ring's stages, 4.2 ps from Rs and 3.2 ps from the pump. At typ they are 12.6, 6.5, 4.3, 2.9 and 2.2 ps.

## Filter resistor line

The bandwidth no longer moves with k, but it settles near 1.16 MHz at slow, where the worst lock point had 1.51 MHz before, so every share grew there. R1's share is kT·k/(Icp·f_ref), and at a fixed bandwidth it falls only with R1. The same slow parameter file with R1 scaled by s, C1 and Icp by 1/s (model, estimate) gives:

| s | R1 (kΩ, typ) | C1 (pF) | jitter_r1_ps at slow | jitter_ps at slow |
|---|---|---|---|---|
| 1 | 30 | 40 | 9.06 | 21.05 |
| 0.5 | 15 | 80 | 6.39 | 19.42 |
| 0.4 | 12 | 100 | 5.71 | 19.08 |
| 0.25 | 7.5 | 160 | 4.51 | 18.56 |

The 4.5 ps line needs s near 0.25, which adds about 80,000 µm² of cap_cmim and four times the pump current, and the pre-charge would need a divider four times stronger to settle vint within its 4 cycles. R1 and C1 were left unchanged. The line needs a smaller k at the lock points from the ring, or a filter that is not all cap_cmim.

The bandwidth is 1.23 times higher at fast than at slow, because α is 13% higher there and I·k·Rs 15% higher. A pump trimmed by corner could lift slow toward 1.5 MHz, which would cut the bias share as about 1/bw², but no such trim was tried.

## With the model's search at the other temperature end

The model bench that also judges the lock points of a part calibrated at the other end of the temperature range, and measures the ring's lag, the pump's tail and the noise at the lock points that decide the rows, gave these figures with the pump's share (hand runs at typ, slow and fast, schematic, estimates for jitter). Its parameter files are the committed `tests/cases/model_*.txt`.

| Figure | typ | slow | fast |
|---|---|---|---|
| bandwidth over every lock point (MHz) | 1.321 to 1.347 | 1.134 to 1.186 | 1.425 to 1.458 |
| peaking (dB) | 0.82 | 0.79 | 0.92 |
| jitter (ps) | 15.2 | 23.9 | 13.1 |
| bias and mirrors, R1, ring, Rs, pump (ps) | 12.6, 6.5, 3.9, 2.9, 2.2 | 19.5, 10.3, 7.1, 4.8, 3.5 | 11.1, 5.6, 2.8, 2.4, 1.7 |
| lock time (µs) | 7.68 | 8.56 | 7.30 |

The worst jitter at slow lies at band 1, N = 18, 0.5506 V, a lock point of a part calibrated at -40 °C, where the noise measured at that point is larger than at the lock point of the corner's own search.

## Static phase error at slow

With this pump the whole transistor run at slow (`make loop-whole CORNER=slow`, schematic) locked, but its error over the last 16 cycles lay at -89.6 ps with a spread of 2.7 ps, against -57.2 ps with the pump on the bias block. At typ and fast it lay at -42.0 and -46.9 ps (-34.4 and -48.7 before). The loop bench at slow then gave a settled error c/g of -137.7 ps with an offset c of -4.62 ps (signoff sim of the loop bench), so its lock check refused the corner. The error grew about as 1/Icp, which points at a fixed charge of about 0.2 fC a cycle that the smaller pump current at slow must cancel. The note on the static phase error at slow (Pump: static phase error at slow with the pump on the ring's share) traces it to the filter following a ring that still speeds up at the end of the run. The model bench at slow and cold (ss, 1.14 V, -40 °C, hand run) gave 1.36 to 1.39 MHz and 19.5 ps with this pump.

## Second attempt: cascoded mirror and 8/15

The first attempt was taken back out of the pump because of its phase error at slow (section Static phase error at slow). The NMOS mirror from nsum to pb now has cascodes (xmsumc, xmsumoc, 8/2 µm) biased by a weak diode (xmcn, 0.5/12 µm on one finger of ibias), with the diode taken at the cascode's drain, so xmsumo works at the drain voltage of xmsum while pb sits near 0.8 V. xmtr's drain (ntop) stays at 0.35 to 0.47 V, near the ring's tn. In a hand run of the bias block and the pump (DC sweep of vctl over the window, schematic) the mirror's copy of the replica's sum went from 5 to 13% high at slow, 7 to 15% at typ and 9 to 20% at fast to within 0.5 to 2.1% at every corner. The ratio then went from 7/15 to 8/15. The pump runs from 1.39 to 3.53 µA at slow and from 1.80 to 5.73 µA at fast, and the sink's 14 kΩ keeps 80 mV at the largest current.

The mirror's fix moves fast and slow closer by only 2 to 5% (ratio of the pump currents in the DC sweeps), because most of the spread comes from the ring itself (I·k·Rs is about 15% higher at fast). The model bench at slow and typ (`python3 benches/model.py --corner NAME`, 915 s and 1437 s of CPU, schematic, the circuits of this revision with the PFD and pump balance of the note on the static phase error at slow) gave these figures. Jitter is an estimate from simulated sensitivities and device noise. The first attempt's figures are those of the search at the other temperature end above.

| Figure | typ, 7/15 | typ, 8/15 cascoded | slow, 7/15 | slow, 8/15 cascoded |
|---|---|---|---|---|
| bandwidth over every lock point (MHz) | 1.321 to 1.347 | 1.411 to 1.427 | 1.134 to 1.186 | 1.191 to 1.272 |
| peaking (dB) | 0.82 | 0.78 | 0.79 | 0.76 |
| jitter (ps) | 15.2 | 14.75 | 23.9 | 23.23 |
| bias and mirrors (ps) | 12.6 | 12.24 | 19.5 | 18.91 |
| R1 (ps) | 6.5 | 6.38 | 10.3 | 10.04 |
| ring's stages (ps) | 3.9 | 3.79 | 7.1 | 6.86 |
| Rs and control (ps) | 2.9 | 2.79 | 4.8 | 4.65 |
| pump (ps) | 2.2 | 2.23 | 3.5 | 3.55 |
| lock time (µs) | 7.68 | 7.62 | 8.56 | 8.28 |

The worst jitter at slow lies at band 1, N = 18, 0.5506 V, a lock point of a part calibrated at -40 °C, which also sets bw_min. No lock point was lost at either corner.

The model bench at fast (971 s of CPU, schematic, same revision) gave 1.481 to 1.515 MHz over its 13 lock points, peaking 0.90 dB, jitter 12.98 ps (bias and mirrors 11.02, R1 5.56, ring 2.73, Rs 2.37 and pump 1.75 ps, estimate) and a lock time of 7.10 µs. Over the three corners the bandwidth runs from 1.191 to 1.515 MHz, 5% inside the 1.6 MHz at fast and 1.27 times its lowest value. A ratio of 9/15 would put fast at about 1.70 MHz.

## Filter resistor line with this pump

The slow parameter file of the run above, with R1 and its noise density scaled by s and C1, the filter's 0.44 pF of C2, the pump's currents and the pump's noise density scaled by 1/s (model, estimate), gives the table below. The pre-charge's time constant is scaled by 1/s as well, since the divider of circuits/precharge.spice is left as drawn. The added area counts cap_cmim alone (26,900 µm² for each 40 pF of C1 and 0.4 pF of C2).

| s | R1 at slow (kΩ) | C1 (pF) | Added area (µm²) | jitter_r1_ps | jitter_pump_ps | jitter_ps | lock time (µs) |
|---|---|---|---|---|---|---|---|
| 1 | 33.7 | 40 | 0 | 10.04 | 3.55 | 23.23 | 8.28 |
| 0.75 | 25.2 | 53 | 9,000 | 8.70 | 3.09 | 22.52 | 8.14 |
| 0.5 | 16.8 | 80 | 26,900 | 7.10 | 2.54 | 21.78 | 7.76 |
| 0.4 | 13.5 | 100 | 40,300 | 6.35 | 2.28 | 21.48 | 7.42 |
| 0.25 | 8.4 | 160 | 80,700 | 5.02 | 1.81 | 21.02 | 9.54 |

R1's share falls only as the square root of s, so the plan's 4.5 ps at slow lies beyond s = 0.25, and at that point the pre-charge's time constant (99 ns) no longer fits the 4 cycles of the mid preset, which lengthens the lock time. The trade is poor while the bias and mirrors give 18.9 ps, because the total moves by at most 2.2 ps for up to 80,700 µm² more cap_cmim, against 43,650 µm² for the whole IP today. R1 and C1 were left unchanged.

## Loop at slow

The loop bench at slow (`signoff sim signoff/enaclk.toml loop --corner slow`, schematic, 614 s of bench CPU) ran on the ring of this revision, whose off banks' plates still float, with the cascoded pump at 8/15 and the PFD and pump balance. It locked, with a settled error c/g of -59.4 ps and an offset c of -2.28 ps, against -137.7 and -4.62 ps with the first attempt and -59.7 and -4.97 ps with the pump on the bias block. The settling run ended at -9.4 ps, the model agreed within 1.91% and its correction factor within 2.35%, and the spur was -76.3 dBc.

## Status

The pump holds the ring's share with the cascoded mirror at 8/15. The bandwidth at slow and typ sits inside the 0.6 to 1.6 MHz that the bandwidth rows keep with 20% margin, but the jitter estimate at slow is 23.2 ps, because at 1.2 MHz the bias and mirrors give 18.9 ps. The ring's creep from the floating plates of the off banks still adds to the phase error at slow, so the whole transistor runs must be repeated once the plates are held.
