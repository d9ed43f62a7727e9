# vco: raw duty of ck with the ring's pull-downs starved

The ring was starved only at its top, and the raw duty of ck was 41 to 45.5% at the 500 and 1000 MHz lock points (dcc bench, CI rehearsal). Each stage's NMOS now returns to vss through its own source (xmpd0 to xmpd2), biased from a diode (xmnd) that carries a copy of a third of the ring current: one fixed unit from icore and four of the thirteen tuned units from tp. The pull-down current then follows the pull-up current over band, control, supply, temperature and process.

## Sizing

Each case below is a hand run of the ring with the bias block, the corrector and the divider's load (40 ns, 10 ps step, schematic). The raw duty is the share of each ck period above vdd/2 over the last 20 ns. The pull-down sources are given as a multiple of xmnd.

| Pull-down sources | typ, band 3 at 0.408 V (%) | slow, band 1 at 0.446 V (%) | ck at slow (MHz) |
|---|---|---|---|
| none (ring before the change) | | 46.4 | 1062 |
| 3 times xmnd | 56.8 (at 0.448 V) | | |
| 6 times | 49.9 (at 0.448 V) | 51.2 (at 0.486 V) | |
| 9 times | 48.9 | 50.1 | 1025 |
| 12 times | 48.2 | 49.2 | 1035 |
| 18 times | 47.5 | 48.3 | 1044 |
| 24 times | | 47.8 | 1049 |

Three times xmnd starved the falls too far. Six times centred the raw duty, but the corrector could not use it. On the dcc bench's full run from the preset at slow and 1000 MHz it read 52.19% raw and settled at 53.17% with vc at 1.01 V, the top of its range, against the duty row's 52%. The corrector's trim was centred on the old ring, whose raw duty was always below 50%, so at slow it only adds between about 1% and 9% of the period. Twelve times xmnd keeps the raw duty just under 50% at slow, and the sources were sized at that. The trim itself should be centred on 50% in the corrector's next revision, and the sources then brought back toward six times xmnd.

## Figures

Every figure below is on the schematic. The dcc bench's full run from the preset (`python3 benches/dcc.py --corner NAME --full`) ran at the band that the logic's search leaves for each output and the control read off that band's curve, on the ring with sources of twelve times xmnd. Its settled nodes are the short run's new start. The ring before the change is the CI rehearsal's.

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band and vctl at 1000 MHz | 3, 0.450 V | 3, 0.4305 V | 0, 0.605 V | 1, 0.4690 V | 6, 0.469 V | 6, 0.4431 V |
| band and vctl at 500 MHz | 9, 0.536 V | 12, 0.3818 V | 6, 0.515 V | 7, 0.4307 V | 11, 0.675 V | 15, 0.5272 V |
| raw duty of ck at 1000 / 500 MHz (%) | 45.3 / 44.0 | 47.72 / 47.31 | 41.3 / 45.0 | 48.50 / 48.13 | 45.5 / 43.8 | 47.35 / 46.22 |
| duty at clk_out at 1000 / 500 MHz (%) | | 50.23 / 49.93 | | 51.06 / 50.58 | | 49.63 / 49.31 |
| vc at 1000 / 500 MHz (V) | | 0.663 / 0.605 | | 0.765 / 0.688 | | 0.597 / 0.521 |

The raw duty now stays within 46 to 54% at every lock point, but at fast and 500 MHz only by 0.22%, which leaves no room for mismatch. The corrected duty at slow and 1000 MHz moved from about 50% to 51.06%. No mismatch run was made on the changed ring.

x, the ratio of a stage's rising delay to its falling delay with each node crossing its own mid-swing, stayed between 0.77 and 0.97 in every run, before and after the change. The formula (2 + x)/(3(1 + x)) does not predict the raw duty of this ring. The slicers, the mid-swing reference and the comparators sit between the ring and ck, so the duty depends on the edges' shapes at the slicers' threshold, not on the delays at mid-swing.

The vco bench (`signoff sim signoff/enaclk.toml vco --corner NAME`) now prints x and the raw duty of ck at both ends of the window on band 0 and band 15, from runs of their own at 100 steps a period. These runs add 34 s, 30 s and 39 s of CPU at typ, slow and fast. The raw duty there is not a lock point's, and it falls from the window's fast end to its slow end on every band.

| Figure (vco bench) | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| fmax_mhz | 2027 | 1983 | 1633 | 1587 | 2592 | 2538 |
| fmin_mhz | 220.7 | 214.3 | 193.4 | 187.4 | 286.0 | 278.7 |
| overlap_pct | 85.1 | 84.92 | 77.0 | 76.62 | 90.0 | 89.9 |
| s_max | 0.44 | 0.436 | 0.52 | 0.524 | 0.40 | 0.402 |
| x_min to x_max | | 0.801 to 0.934 | | 0.839 to 0.961 | | 0.772 to 0.911 |
| raw duty at the window's ends (%) | | 40.73 to 53.56 | | 42.36 to 56.84 | | 40.68 to 52.26 |
| CPU of the bench (s) | | 139 | | 123 | | 137 |

The pull-down sources cost about 2.5% of band 0's speed at every corner, which adds to the headroom the ring lacks for extraction.

## Model bench on the changed ring

The model bench at typ then stopped on one curve point, band 11 at the window's slow end, where the transient aborted 19 ns in with "timestep too small" at a node of the bias enable's buffer. The same point alone passed with the ring before the change, with sources of six times xmnd, and with sources of twelve times at 0.5 µm length, so the failure was numerical and sensitive to the new nodes. The sources' nets had no estimated wire load. With 2 fF on each source node and 6 fF on their shared gate line the point ran through, and the loads were kept in the changed cell.

With the wire loads, the model bench (`python3 benches/model.py --corner NAME`, model on the schematic, jitter an estimate from simulated sensitivities and device noise) gave the figures below against those with the pump's share of the ring current on the ring before this change.

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_min_mhz to bw_max_mhz | 1.307 to 1.335 | 1.315 to 1.338 | 1.156 to 1.177 | 1.110 to 1.173 | 1.418 to 1.444 | 1.431 to 1.449 |
| peaking_db | 0.819 | 0.817 | 0.768 | 0.793 | 0.908 | 0.906 |
| jitter_ps | 15.28 | 14.78 | 21.05 | 20.08 | 11.29 | 11.50 |
| jitter_bias_ps | 12.62 | 11.97 | 16.92 | 15.91 | 9.01 | 9.37 |
| ring_lag_ns | 3.25 | 3.48 | 4.85 | 5.13 | | |
| lock_time_us | 7.72 | 7.30 | 8.28 | 7.88 | 7.06 | 7.12 |
| CPU of the bench (s) | 442 | 573 | 420 | 417 | 436 | 476 |

The parameter files of these runs make the logic bench fail its cold start at fast and N = 10. The search there ends on band 15, now 699 MHz at the window's fast end against 717 MHz before, and the time from ready to the pump's release is 208 reference cycles against the 202 of one calibration. The cause was not traced.

## Status

The sources are in `circuits/vco.spice` at twelve times xmnd, with the wire loads above, and the dcc bench's bands, controls and start nodes are those of the full runs in the table. At that size every lock point of the three corners meets the raw duty's 50 ± 4% and the duty row, and x stays within 0.61 to 1.63. A rerun of the dcc bench at slow on this cell (`python3 benches/dcc.py --corner slow`, schematic, 67 s of CPU) read a raw duty of 48.51% and 48.13% and a corrected duty of 51.07% and 50.57% at 1000 and 500 MHz, and the vco bench at slow read the figures of the table above (fmax 1587 MHz, x 0.839 to 0.961, 162 s of CPU). The corrector's trim was not recentred, so the sources stay at twelve times xmnd rather than six. No mismatch run was made.

On a ring with two fingers on every stage device (output-path speed failure note, not kept), the dcc bench's search and full run from the preset at each corner gave the figures below (schematic).

| Figure | typ | slow | fast |
|---|---|---|---|
| band and vctl at 1000 MHz | 3, 0.4558 V | 1, 0.5057 V | 7, 0.3949 V |
| band and vctl at 500 MHz | 12, 0.3882 V | 7, 0.4437 V | 15, 0.5322 V |
| raw duty of ck at 1000 / 500 MHz (%) | 48.31 / 48.12 | 48.83 / 48.87 | 48.56 / 46.78 |
| duty at clk_out at 1000 / 500 MHz (%) | 50.30 / 50.02 | 51.08 / 50.75 | 49.76 / 49.50 |
| vc at 1000 / 500 MHz (V) | 0.684 / 0.633 | 0.771 / 0.723 | 0.648 / 0.549 |
| CPU of the search and both full runs (s) | 499 | 513 | 710 |

Short runs from these nodes (`python3 benches/dcc.py --corner NAME` with the settings of that ring, 72, 70 and 84 s of CPU) read a corrected duty of 50.30 and 50.07% at typ, 51.09 and 50.66% at slow and 49.72 and 49.40% at fast, at 1000 and 500 MHz. The raw duty stays within 46 to 54% at every lock point, at fast and 500 MHz by 0.78%, and x stays within 0.75 to 0.94 (vco bench at typ, slow and fast).

At typ the search's curve of band 12 on five points stopped at 0.625 V after 42 ns with "timestep too small" at a node of the bias enable's buffer, as the model bench's point did before the sources' wire loads. The curve was read on six points instead, and the point was not traced further.

The ring of this revision has two fingers on the PMOS of each stage and one on its NMOS. The same search and full runs gave:

| Figure | typ | slow | fast |
|---|---|---|---|
| band and vctl at 1000 MHz | 3, 0.4497 V | 1, 0.4953 V | 7, 0.3935 V |
| band and vctl at 500 MHz | 12, 0.3915 V | 7, 0.4446 V | 15, 0.5347 V |
| raw duty of ck at 1000 / 500 MHz (%) | 47.40 / 47.20 | 47.73 / 47.92 | 47.81 / 46.14 |
| duty at clk_out at 1000 / 500 MHz (%) | 50.18 / 49.91 | 50.78 / 50.53 | 49.66 / 49.23 |
| vc at 1000 / 500 MHz (V) | 0.647 / 0.603 | 0.704 / 0.676 | 0.616 / 0.529 |
| CPU of the search and both full runs (s) | 467 | 468 | 669 |

Its settled nodes are the dcc bench's short-run start. The short runs (68, 62 and 77 s of CPU) read a raw duty of 47.38 and 47.20% at typ, 47.74 and 47.91% at slow and 47.81 and 46.24% at fast, and a corrected duty of 50.20 and 49.94%, 50.81 and 50.52%, and 49.68 and 49.32%, at 1000 and 500 MHz. The raw duty at fast and 500 MHz is 0.14% inside its limit in the full run. x stays within 0.77 to 0.96 on the vco bench at typ, slow and fast. No mismatch run was made.
