# vco: noise of the fixed sources and the tuned mirror into vring (jitter, attempt 2)

After the first attempt the model bench gave an integrated jitter of 14.2 ps at typ and 17.2 ps at slow against the 12 ps of the jitter row. The bias and mirrors source alone gave 12.1 ps and 14.3 ps. The noise bench's `.noise` of the current into vring at the lock point of N = 20 (band 3 at vctl 0.447 V at typ, band 1 at vctl 0.487 V at slow) was broken down by device, and the density of each group of devices was run through the model on its own to give its share of the jitter.

| Group | Devices | Share at 100 kHz (flicker part) | Share at 1 MHz (flicker part) | Jitter alone, typ / slow (ps) |
|---|---|---|---|---|
| icore termination | xmb | 27% (94%) | 22% (63%) | 5.8 / 7.5 |
| bias block | mostly xmrf at 100 kHz, xmo3 at 1 MHz | 22% (19%) | 6% (9%) | 3.7 / 3.7 |
| fixed sources | xmf0 to xmf2 | 19% (94%) | 15% (62%) | 4.8 / 6.3 |
| PMOS outputs | xmtp1 to xmtp13 | 11% (72%) | 21% (20%) | 5.2 / 5.9 |
| PMOS diode | xmtp0a to xmtp0m | 11% (72%) | 19% (20%) | 5.1 / 5.7 |
| NMOS mirror | xmtn0, xmtn1 | 10% (74%) | 17% (22%) | 4.8 / 5.2 |

The shares are of the bias source's current density into vring at typ (38 pA/√Hz at 100 kHz, 16.6 pA/√Hz at 1 MHz). The fixed path was half of the source and mostly flicker, because xmb and the fixed sources are 0.5 µm long and the noise of xmb and of the bias block reaches vring with the mirror's gain of 1.5. The tuned mirror was mostly thermal at 1 MHz, and its diodes counted as much as its outputs. The bias block's own output filter already keeps its core off icore, so what it adds at 100 kHz is mostly the thermal noise of that filter's triode resistor xmrf, near the filter's corner of about 30 kHz.

## Change

The fixed sources' gate line is now filtered from icore, and the sources are long and degenerated. Their gate no longer follows xmb at high frequency, so the noise of xmb and of the bias block reaches vring only below about 200 kHz, where the loop suppresses it. xmb keeps its size, since it is also the diode of the comparator tails. In the tuned path, each mirror's input side carries more current than its output, which divides the power of the input side's noise at vring by the ratio. The PMOS mirror is degenerated and made wider at the same time, so that its vdsat and the drop across its resistor together take the headroom that the undegenerated mirror took at the slow corner's fast end (vdd 1.14 V, vring 0.92 V).

| Device | Before | After | Reason |
|---|---|---|---|
| xrf (new) | | rppd 1 µm x 100 µm, icore to icf | 26 kΩ of the gate filter, small noise current into the capacitor |
| xmcf (new) | | 3000 µm / 1 µm PMOS, 300 fingers, icf to vdd | about 30 pF for a τ of about 0.8 µs, short fingers for a low channel resistance |
| xrsf (new) | | rppd 4 µm x 17.5 µm, vdd to the fixed sources | 1.15 kΩ, about 85 mV at 75 µA |
| xmf0 to xmf2 | 8 µm / 0.5 µm on icore | 79.5 µm / 2 µm, 6 fingers, on icf | long for flicker, wide so that vdsat and the drop fit the headroom, 25 µA each at typ |
| xrs | rppd 1 µm x 4.5 µm | rppd 2 µm x 4.5 µm | half the resistance for twice the current, same di/dvctl into vring |
| xmt | 52 µm / 0.5 µm, 4 fingers | 104 µm / 0.5 µm, 8 fingers | twice the current, gm·Rs still near 4 |
| xmtn0 | 52 µm / 2 µm, 4 fingers | 104 µm / 2 µm, 8 fingers | twice the current at the same tn |
| xmtn1 | 52 µm / 2 µm, 4 fingers | 156 µm / 2 µm, 12 fingers | x1.5, so the PMOS diode carries three times the current into vring |
| xrsp0 (new) | | rppd 4 µm x 2.48 µm, vdd to the diode sources | 180 Ω, a third of xrsp for three times the current |
| xmtp0a to xmtp0m | 16 µm / 1 µm, 2 fingers | 144 µm / 0.75 µm, 24 fingers | three output units each |
| xrsp (new) | | rppd 4 µm x 8 µm, vdd to the output sources | 540 Ω, up to 100 mV across the outputs |
| xmtp1 to xmtp13 | 16 µm / 1 µm, 2 fingers | 48 µm / 0.75 µm, 8 fingers | four times the W/L, for a low vdsat under the degeneration |

The icore termination, the comparator tails, the ring, its banks and the output stage are unchanged, and so is the current drawn from icore. Because the fixed sources no longer match xmb, their current follows the corners differently. Against the old sources it is 0.6% higher at typ, 4.2% higher at slow and 2.2% lower at fast. With vring held at vdd - 0.22 V and at 0.63·vdd, the total current into vring at the window's ends stays within 2.6% of the old one at every corner. Gate leakage of xmcf through xrf puts icf 0.16 mV off icore at slow.

The filter slows the fixed current's start. With the ring stopped and vring held, the current into vring settles within 1% of its final value 3.9 µs (typ), 4.5 µs (slow) and 3.5 µs (fast) after bias_en rises, against about 1 µs before. This is inside the logic's bias settling wait of 6.4 µs (Logic, Times). A capacitor of 4500 µm² would have given about 0.15 ps less at slow, but the settling then took the whole 6.4 µs at slow.

The wider PMOS mirror loads tp more, and the tuned path's transfer from vctl to the current into vring lags more. At 1.8 MHz, the top of the loop's bandwidth, its phase is -3.5° at slow against -2.8° before (-2.4° against -1.8° at typ), and its -3 dB point is at 52 MHz against 62 MHz (80 MHz against 95 MHz at typ). The model does not see this lag. The larger control PMOS adds 0.13 pF to vctl, which the model bench measures with the other loads on vctl. The extra current of the tuned path raises the supply current of the noise bench's static deck at the typ lock point from 0.91 mA to 1.37 mA (0.55 mW), and the area estimate from 43 409 µm² to 57 867 µm².

## Figures

Every figure comes from the schematic, from the model bench at typ and slow (`python3 benches/model.py --corner typ` and `--corner slow`) and the vco bench at slow, run on the same bench code before and after the change. The jitter is the model's integral from 10 kHz to 25 MHz at its worst lock point, from the noise records that the noise bench measures at the lock point of N = 20, so it is an estimate from simulated sensitivities and device noise.

| Figure | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| lock point (band, vctl in V) | 3, 0.4471 | 3, 0.4512 | 1, 0.4866 | 1, 0.4962 |
| df/dI into vring, step (MHz/µA) | 3.26 | 3.32 | 4.35 | 4.41 |
| load on vctl beside the filter's C2 (pF) | 0.230 | 0.355 | 0.229 | 0.357 |
| jitter_ps | 14.22 | 9.53 | 17.23 | 12.01 |
| jitter_bias_ps | 12.10 | 5.94 | 14.32 | 7.43 |
| jitter_r1_ps | 5.27 | 5.28 | 6.32 | 6.28 |
| jitter_ring_ps | 4.07 | 4.48 | 5.66 | 6.02 |
| jitter_rs_ps | 2.76 | 1.98 | 3.55 | 2.56 |
| jitter_pump_ps | 1.94 | 1.93 | 2.65 | 2.60 |
| jitter_divider_ps | 0.034 | 0.034 | 0.061 | 0.060 |
| jitter_refbuf_ps | 0.019 | 0.019 | 0.025 | 0.025 |
| bw_min_mhz | 1.361 | 1.393 | 1.441 | 1.456 |
| bw_max_mhz | 1.637 | 1.702 | 1.837 | 1.908 |
| peaking_db | 0.766 | 0.778 | 0.621 | 0.639 |
| lock_time_us | 7.54 | 7.82 | 7.98 | 7.84 |

After the change the largest parts of the bias source at slow are the NMOS mirror (3.4 ps alone), the PMOS outputs and their resistor xrsp (3.0 ps and 3.1 ps), xmb's flicker below the filter's corner (2.2 ps), the fixed sources and xrsf (2.1 ps and 2.0 ps) and the filter resistor xrf (2.0 ps). The ring source rose by 10% at typ and 6% at slow, with its frequency noise at 1 MHz up by 18% and 9%. The noise bench weights the ring stages' noise by their sensitivity less that of vring, and the cause of the rise was not traced further. A revision with the PMOS diode at twice the output current and outputs of three times the W/L (xrsp 430 Ω) gave 9.82 ps at typ and 12.28 ps at slow on the same benches.

The tuning at slow (vco bench, every band at the window's ends) moved by less than 5%.

| Figure | slow before | slow after |
|---|---|---|
| fmin_mhz (band 15, slow end) | 193.5 | 198.6 |
| fmax_mhz (band 0, fast end) | 1632 | 1634 |
| overlap_pct | 77.04 | 76.51 |
| s_max | 0.521 | 0.531 |
| r_max | 1.217 | 1.215 |
| k at the window's ends, secant (/V) | 1.484 to 1.515 | 1.437 to 1.475 |

## Status

The jitter row is met at typ (9.53 ps) and still missed at slow, by 0.01 ps (12.01 ps against 12 ps). The bias source fell from 14.3 ps to 7.4 ps at slow, and R1 (6.3 ps) and the ring (6.0 ps) now weigh as much as it does. bw_max at slow rose from 1.84 MHz to 1.91 MHz against the 2 MHz of bandwidth_high. With the old load on vctl the same parameter file gives 1.86 MHz and 11.91 ps, so most of the rise and 0.1 ps of the jitter come from the larger control PMOS.

## Not in the circuits yet

The change is kept out of `circuits/vco.spice` at this revision. In the same revision the model gained the ring's lag behind vctl and the pump's charge tail (the note on the model's correction factor), which raise its bandwidth at slow by about 6%. The attempt's slow parameter file, with the lag and tail that the model bench measured at slow on the unchanged ring (4.84 ns, and 7.7% of the charge in 5.75 ns) added to it, gives bw_max 2.03 MHz against the 2 MHz of bandwidth_high and 12.2 ps (`enaclk_model figures`, model). With R1 5% lower the same file gives 1.90 MHz and 12.5 ps, and with R1 7% lower 1.85 MHz and 12.6 ps. The lag was not measured on the changed ring, whose tuned path lags more. The change also moves the settled nodes that the corrector's bench starts from at each corner, and the planted fault vco_rs_swapped no longer applies to it. It waits for these, with the bandwidth brought back within its margin and the loop bench run on it.
