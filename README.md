# enaclk

enaclk is the sampling-clock PLL of an 8-bit converter on an IHP SG13G2 chip.
It multiplies a 50 MHz reference by N = 10 to 20 (even values) to 500 to
1000 MHz in 100 MHz steps, on 1.2 V sg13_lv devices, over 1.14 to 1.26 V and
-40 to 125 °C. The oscillator is a digitally load-controlled ring: three
current-starved inverters whose inner nodes each carry a 4-bit binary bank of
cap_cmim loads, switched by a band code, with a degenerated PMOS for the
analog control. A frequency-range detector in the control logic chooses the
band at start-up, so the analog control only has to cover one band. A
duty-cycle corrector and a glitch-free gate feed the converter's
track-and-hold.

```
 ref_pad ─►buf─►┌─────┐ up/dn ┌──────┐ vctl ┌──────────────────┐ ck  ┌─────┐ ckc ┌─────────┐ clk_out
                │ pfd ├──────►│ pump ├──┬──►│ vco: ring, banks ├──┬─►│ dcc ├────►│ clkgate ├──┬──► 250 fF
          ┌────►└─────┘       └──▲───┘  │   └────────▲─────────┘  │  └──▲──┘     └──▲───┬──┘  │
          │ fb               freeze  filter,         band[3:0]    │     └── sense ───┼───┼─────┘
          │                          precharge                    │                  │en │closed
          └──────────── divider (TSPC /2, then /5 to /10) ◄───────┘                  │   │
                                 │ fb, slot                                          │   │
                                 └──────────► logic (rtl/enaclk_ctrl.sv) ◄───────────┴───┘
                bias (beta multiplier, temperature-flattened) feeds pump, vco and dcc
```

The analog blocks are hand-written subcircuits in `circuits/`. The control
logic (`rtl/enaclk_ctrl.sv`, described in `doc/logic.md`) runs the
pre-charge, the band search, lock and loss-of-lock detection, reference-loss
detection with the pump's freeze, the gate's enable and a register block. The
loop model (`model/`, described in `doc/model.md`) is an event-driven C++ model
built around the Verilated logic, fitted at each corner from block benches.

## Results

The ring is drawn, and both sign-off configurations simulate its extraction,
with the parallel fingers merged (Layout below), in every bench that runs the
ring; the other blocks are simulated from their schematics. signoff's table
calls every transistor figure "on the schematic", since only the ring has a
layout. The run column names the bench that made each figure: *model* is the
model bench (the loop model fitted from block benches at that corner),
*two-run* the loop bench's substitute for the whole transistor loop (below),
*whole* the whole transistor loop recorded outside CI, and the others are the
block benches. Jitter is always an estimate from simulated sensitivities and
device noise. Rows that are not met or not built are listed in
`signoff/pending`.

Every figure of the two tables below comes from the clean-clone CI run of
revision 3f093ad on 2 cores (`bash .ci/run`, CI time below), on the ring
with its restore stage.

| Row | Limit | typ | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 195.2 | 177.1 | 245.8 | met | vco, extracted ring |
| range_high (MHz) | ≥ 1000 | 1650 | 1320 | 2100 | met | vco, extracted ring |
| band_overlap (%) | ≥ 10 | 87.14 | 79.76 | 90.07 | met | vco, extracted ring |
| bandwidth_low (MHz) | ≥ 0.5 | 1.54 | 1.31 | 1.65 | met | model |
| bandwidth_high (MHz) | ≤ 2 | 1.60 | 1.43 | 1.71 | met, short of a 20% margin at typ and fast (listed) | model |
| peaking (dB) | ≤ 1.5 | 0.77 | 0.74 | 0.86 | met | model |
| jitter (ps, estimate) | ≤ 12 | 11.51 | 16.57 | 6.94 | unmet at slow (listed) | model |
| lock_time (µs) | ≤ 15 | 7.62 | 7.48 | 7.06 | met | model |
| holdover (%, stretch) | ≤ 2 | 0.011 | 0.008 | 0.024 | met | model: the model's drift of the frozen filter from the freeze on; the step that the pump puts on vctl before the loss flag freezes it is not included |
| area (µm²) | reported | 162 738 | | | | model: the ring's drawing, 121 655, and the rest from device sizes |
| lock_typical | locked = 1 | 1 | | | met | two-run |
| lock | locked = 1 | 1 | 1 | 1 | met | two-run, whole |
| lock_n10 | locked = 1 | | 1 | 1 | met | two-run at N = 10 |
| model_agreement (%) | ≤ 20 | 2.47 | 0.41 | 2.09 | met | two-run and model |
| spur (dBc) | ≤ -35 | -69.74 | -76.17 | -75.31 | met | two-run, cycles in lock on transistors |
| power (mW) | ≤ 15 | 3.619 | | | met | two-run, cycles in lock on transistors |
| duty (%) | 48 to 52 | not settled at 1000 MHz | 51.49, 50.21 | 49.24, 49.30 | unmet at typ (listed) | dcc, at 1000 and 500 MHz |
| duty_mismatch (%) | 48 to 52 | 8 of 10 samples settled, 49.16 to 52.37; 2 not settled | | | unmet (listed) | dcc |
| gate_pulse (%) | ≥ 40 | 50.02 | 50.23 | 49.75 | met | gate |
| logic_bench | 0 failures | 0 | | | met | logic bench around the model |
| logic_reset | 0 unknown | 0 | | | met | Icarus reset test |
| refloss_pulse, refloss_flag | | | | | not built | the loop bench's transistor run |
| slack_setup, slack_hold, route_violations, logic_power | | | | | not built | the logic's flow |

At typ the dcc bench's short run at 1000 MHz ended with the duty still moving
(48.90% then 49.13% over its last two windows, against the bench's 0.2%),
inside the row but not settled, and two of the ten mismatch samples did the
same. Sample 8 settled at 52.37% at 1000 MHz, over the row. CI runs the
mismatch samples at typ only. By hand at slow they reach 58.81%, where vc
ends at 1.09 V at the end of the trim's range (open list). The short runs start from nodes of full runs of the corrector from
before it trimmed on its own output while held, with a lead on avg that was
fitted on the ring before its restore stage. Starting them from the state of
the full run, which now follows the logic's rst, en and hold, is not built
yet.

The project's own rows, for findings of the design review that no locked row
holds, from the same run:

| Row | Limit | typ | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| loop_gain_match, N = 20 (%) | ≤ 10 | 0.76 | 3.60 | 0.76 | met | two-run and model |
| loop_gain_match_n10, N = 10 (%) | ≤ 10 | | 2.33 | 4.14 | met | two-run and model |
| cross_lock_lost | = 0 | 0 | 0 | 0 | met | model |
| divider_2ghz, divider_1ghz | = 1 | 1 | 1 | 1 | met | divider |
| pump_match (%) | ≤ 5 | 0.059 | 0.094 | 0.040 | met | pump |
| pump_leak (nA) | ≤ 40 | 0.013 | 0.088 | 0.027 | met | pump |
| gate_closed_sense | = 0 | 0 | 0 | 0 | met | gate |
| gate_opening_pulse (%) | ≥ 40 | 46.33, 48.87 | 43.74, 47.92 | 48.89, 48.21 | met | dcc, opening from power-up at 1000 and 500 MHz |

gate_opening_pulse judges every pulse at clk_out from the gate's opening, with
the corrector from power-up and rst, en and hold as the logic drives them. The
corrector's mid-range preset while held and its release onto the gated pin
first put a 32.85% low pulse on clk_out at slow. It now trims on its own
output while held (`doc/failures/dcc-opening-runt.md`).

The model judges every lock point that a search can leave, including those of
a part calibrated at the other end of the temperature range and run at this
corner: the model bench measures the fast ends of the bands that a search
visits at the other temperature end (both ends at typ), runs the logic's
search on them for every N, and takes each lock point on the corner's own
curves (`doc/model.md`). cross_lock_lost counts the bands that such a search
leaves but whose curve at the corner cannot reach N·f_ref inside the window.
With the pump's current a share of the ring's, the bandwidth stays within
1.31 to 1.71 MHz over every such lock point at the three corners, and within
1.13 to 1.89 MHz at the four crossings (`doc/crossings.md`). bandwidth_high
holds everywhere, but not with the 20% of margin (1.6 MHz) that the ring's
second cut aimed at: typ gives 1.61 MHz, fast 1.71, slow_cold 1.78 and
fast_slowrc 1.89 (bw_margin in the open list). The open loop carries the
divider's delay at each modulus. The ring's lag behind vctl, the pump's charge
tail and the noise are measured at the lock points that decide bw_max,
bw_min, peaking and jitter, and blended in vctl between them
(`doc/failures/model-records-one-point.md`). Lock time is the worst over four
phases of the divider at the pump's release.

The parameter files in `tests/cases/model_typ.txt`, `model_slow.txt` and
`model_fast.txt`, which the logic bench, `make typ` and `make model-filter`
read, were made by the model bench on the merged extraction at revision
fd005b2 (`make model-params`'s runs, 1220, 742 and 914 s of CPU), and give
the figures above. `tests/cases/model_supply_high.txt` and
`model_supply_low.txt`, the logic bench's supply step, were made on the ring
before its restore stage and not made again.

The model's jitter shares at the worst lock point (model bench in the same
run, estimates from the noise bench, ps):

| Source | typ | slow | fast |
|---|---|---|---|
| filter resistor R1 | 7.21 | 9.94 | 4.86 |
| ring's own stages | 6.74 | 10.38 | 3.00 |
| bias and mirrors into the ring | 4.87 | 6.84 | 3.32 |
| pump | 2.43 | 3.51 | 1.60 |
| ring's Rs and control device | 2.14 | 3.00 | 1.50 |
| reference buffer and divider | under 0.1 | under 0.1 | under 0.1 |
| root-sum-square | 11.48 | 16.57 | 6.96 |

On the schematic of the second cut, before the restore stage and the
extraction, the same bench gave 9.65, 15.45 and 7.53 ps (CI rehearsal of
revision 8d8c4e7). On the extraction the ring's stages' share at slow rose
from 7.33 to 10.38 ps; its cause was not analysed. The
third attempt at the jitter row (`doc/failures/vco-noise-attempt-3.md`) cut
the bias and mirrors' share at slow from 13.6 to 7.4 ps on the schematic. R1
at a quarter with C1 four times larger gave 5.0 ps for the filter resistor's
share at slow in a hand run on the schematic, for about 80 000 µm² more
cap_cmim (`doc/failures/pump-ring-share.md`). The plan's next levers, ring
power and a smaller k with a larger pump current, are the fourth attempt,
which waits until the rest of the specification is built. The kick
sensitivities behind the ring's share move by a few percent with the time step
of the noise bench's kick run, which bounds how finely that share is resolved.

The plot below is `make plots-noise NOISE_PARAMS=tests/cases/model_typ.txt`,
the model bench's parameter file at typ above (model on the merged extraction,
estimate).

![phase noise by source at typ](doc/plots/phase_noise_typ.png)

## Closed loop

The loop bench (`benches/loop.py`) runs at each corner in two runs, since the
whole transistor loop takes over an hour of CPU a corner. It first runs the
band search of the logic on the ring at that corner: from the most significant
bit down, a trial bit stays set if the band still runs at least
(1 + 5/32)·N·f_ref at the control window's fast end (0.25 V). Every trial
after the first sizes its time step and length from the bands measured before
it, since the period is close to linear in the band code. The chosen band's
curve is then measured at the two grid points a tenth of the window apart that
straddle its lock point and at the window's slow end, at the transistor run's
time step of 25 ps (40 steps a period at 1000 MHz). Its fast end is the
search's own point. vctl and vint are preset to the point where the curve
crosses N·f_ref. In every run vctl stays within 10 mV of that point.

The settling run keeps the bias, PFD, pump, filter and pre-charge on
transistors and replaces the ring and the divider by a stand-in fitted at the
same corner (`benches/behavioural_ring.spice`: the ring's measured curve and
the divider's measured delay). It runs 2.3 µs after a 1 ns phase step and must
meet the lock criterion below. The transistor run, with every block on
transistors, then starts from the settling run's state (every node of the
bias, pump, filter and pre-charge) with ring node n1 held low, runs 37 ns with
the PFD held clear so that the ring, divider, corrector and gate get going,
holds lock for 2 reference cycles, and takes a 1 ns step for 10 more cycles. The reference of the transistor run takes its phase from one fb
edge of the warm start and then keeps the source's own 20 ns period, so a ring
that runs off N·f_ref shows as a drift of the error. The spur and power come
from the reference period in lock on transistors that follows the first
comparison after the PFD's release.

The lock verdict treats the loop as the type-II loop it is
(`doc/failures/loop-lock-verdict.md`). The ring's frequency offset against
the stand-in's curve is measured directly: a line through the ring's ck edges
over the warm start's later half, where the PFD is held clear, against the
stand-in's curve at the mean vctl of that span. It must be under 0.1%. The
transistor run's errors after the step are then fitted by the model's own
response to the same step (the type-II loop with the ring's lag, the pump's
tail and the divider's delay, carrying that offset) with two free terms: a
scale of the pump's current, and so of the loop gain, and a constant charge
into vctl each reference cycle. The model is run on with both terms for 125
reference cycles and must meet the lock criterion over the last 16. A
constant charge settles the model at Q/(G·Icp), as it does the transistors,
so a settled phase error shows, while a gain error only moves the scale.
loop_gain_match is the distance of the gain scale from 1. locked is 1 when
the settling run locks, the transistor run's correction has the right sign,
its ck edges agree with N times the length of every reference period within
one edge (and over the whole run within one), the ring's offset is under
0.1% and the model run on with the fitted terms locks.

Two planted faults run with `signoff run --release`, since each reruns the
loop bench at every corner: `tests/faults/loop_standin_offset.patch` fits the
settling run's stand-in 0.5% above the ring's curve, and
`tests/faults/loop_vctl_leak.patch` leaks about 35 nA from vctl inside the
loop, enough to settle the error outside 100 ps. In hand runs on patched
copies at slow on the merged extraction (revision e8c4124, before the restore
stage) the first read a ring offset of -0.482% and the second ran on to a
largest error of 322.3 ps, so both read locked = 0. Unit tests hold the
verdict on the recorded errors of those runs and of an unpatched run, on the
unpatched run with the model's pump 25% low and high (locked, with the scale
found within 2%), and on that run with a constant charge that settles 120 ps
off either side (refused).

The loop model is run on the same step from a parameter file that the bench
writes from its own measurements, including the capacitance that the pump,
the ring's control device, the pre-charge and the route add to vctl.
agreement_pct is the largest difference of the per-cycle errors as a share of
the step. The transistors' first correction after the step is weaker than a
model without delays gives, because the ring lags vctl by a few nanoseconds
and the pump delivers part of its charge after the pulse. The bench measures
both on their own blocks at the corner and modulus (`benches/delays.py`) and
gives them to the model, with the divider's delay at that modulus. The bench
runs N = 20 at every corner and N = 10 as well at slow and fast, where the
ring's lag, the pump's current and the divider's delay differ most from N = 20
and bw_max has the least room; each figure of N = 10 carries n10 in its name.

Figures of the loop bench in the CI run of revision 4278a2c (merged
extraction of the ring):

| Figure | typ, N = 20 | slow, N = 20 | fast, N = 20 | slow, N = 10 | fast, N = 10 |
|---|---|---|---|---|---|
| chosen band | 2 | 0 | 5 | 6 | 15 |
| preset vctl (V) | 0.4089 | 0.4750 | 0.4006 | 0.4285 | 0.4635 |
| Kvco at the lock point (MHz/V) | -1465.8 | -1586.8 | -1278.0 | -736.6 | -712.6 |
| settling run: largest error, spread (ps) | 13.27, 4.37 | 14.49, 6.55 | 12.51, 4.67 | | |
| transistor run: step (ps) | 998.7 | 1004.1 | 988.7 | 998.7 | 978.9 |
| ring against the stand-in's curve in the warm start (%) | -0.0081 | 0.0070 | 0.0302 | 0.0438 | -0.0022 |
| correction factor, transistors / model | 0.0625 / 0.0634 | 0.0269 / 0.0280 | 0.0862 / 0.0869 | 0.0352 / 0.0300 | 0.0929 / 0.0830 |
| gain scale, charge a cycle (fC) | 0.992, 0.024 | 0.975, 0.010 | 0.966, 0.131 | 1.006, 0.155 | 1.050, 0.040 |
| model run on: largest error, spread (ps) | 16.40, 5.87 | 28.86, 6.91 | 13.77, 6.98 | 23.05, 9.35 | 6.12, 4.71 |
| agreement (% of the step) | 1.99 | 0.81 | 1.15 | 2.14 | 3.30 |
| spur (dBc) | -64.81 | -73.46 | -65.38 | -84.63 | -69.47 |
| locked | 1 | 1 | 1 | 1 | 1 |
| CPU of the bench, both moduli (s) | 501 | 822 | 991 | | |

The loop is taken as locked when, over the last 16 reference cycles, the phase
error between ref and fb at the PFD never exceeds 100 ps, varies by at most
20 ps, and the mean output frequency is within 0.1% of 1000 MHz (of N·f_ref
at N = 10). The spur is 20·log10(Kvco·A1/(2·f_ref)) from the amplitude A1 of
the 50 MHz component of vctl and the band's Kvco at the lock point. It comes
from the one reference period in lock before the step, at the transistor
run's 25 ps step, and every corner stays 29.8 dB or more inside the row.

### Whole transistor runs

The whole transistor loop from the same preset and a 1 ns step, 2.5 µs long,
is the make target `loop-whole` (`make loop-whole CORNER=slow`). It runs on
the merged extraction, starts the ring with one ring node held low as the vco
bench and the warm start do, and prints the ring's frequency against N·f_ref
from fb's edges while the PFD is still held clear (ring_preset_offset_pct,
`doc/failures/loop-whole-start-gate-filter.md`). It is run once at each
corner outside CI and recorded here. Row lock at a corner stands only with a
whole run that locks there.

These runs were made by hand (`make loop-whole CORNER=C`) on the merged
extraction at revision 3f093ad, the corrector presetting in reset and
trimming on its own output while held, with hold falling at 70 ns, 60 ns
after en:

| Figure | typ | slow | fast |
|---|---|---|---|
| chosen band | 2 | 0 | 5 |
| preset vctl (V) | 0.4089 | 0.4750 | 0.4006 |
| ring against N·f_ref at the preset (%) | 0.007 | -0.007 | 0.036 |
| largest error, last 16 cycles (ps) | 38.64 | 68.98 | 34.65 |
| error at the last cycle (ps) | -32.80 | -59.49 | -27.13 |
| spread of the error, last 16 cycles (ps) | 5.84 | 9.49 | 7.52 |
| fout, last 16 cycles (MHz) | 999.9853 | 999.9713 | 999.9807 |
| duty at clk_out (%) | 49.63 | 51.26 | 49.25 |
| spur (dBc) | -63.28 | -61.39 | -64.07 |
| power (mW) | 3.616 | 2.576 | 4.916 |
| locked | 1 | 1 | 1 |
| CPU of the closed run (s) | 5554 | 3707 | 5869 |

The loop locks at each corner. Every run shared the machine with other jobs:
the slow run with hand runs of the dcc bench and the first hour of a CI run,
typ and fast with the rest of that CI run and each other. Their CPU is
therefore not comparable with the 2797 and 2986 s of the earlier typ and fast
runs (revisions fd005b2 and de0781c, before the corrector's repair). The
earlier slow run passed no clock at clk_out
(`doc/failures/loop-whole-slow-corrector-start.md`).

The lock transient below is the earlier typ run of revision fd005b2, before
the corrector's repair (`make plots WAVES=...` on its waves). It was not drawn
again from the run of this table, since matplotlib is not on this machine.

![lock transient at typ](doc/plots/lock_typ.png)

## Ring

Three current-starved inverters on vring, each ring node loaded by a 4-bit
binary bank of cap_cmim units switched by the band code. The ring's current
is a fixed part (75 µA from the bias block's icore, its gate behind a 10 kHz
filter with a timed bypass at start-up) and a tuned part from the control
PMOS, degenerated by Rs and mirrored into vring. The pull-downs are starved
from a copy of a third of the ring current, so the stages' fall follows their
rise over band, control and corner and the raw duty of ck stays near 50%.
Three slicers on vring, one a node for equal loading, feed a restore stage on
vdd: each slicer output reaches a restore inverter through a 38 fF coupling
capacitor, and the inverter's input rests at the trip point of a replica
inverter through a feedback pair, so it switches at the middle of whatever
swing the slicer gives, with no fixed headroom
(`doc/failures/vco-output-path-cold.md`). A second inverter and the ck driver
follow. Each device's reason is beside it in `circuits/vco.spice`.

Tuning figures from the vco bench (each band at the window's ends) and the
model bench, on the merged extraction (the CI run of revision 4278a2c). Each point is a
transient of its own from the operating point at its control, measured over
two adjacent windows after a settling start, and run again with a longer start
and a finer step when the windows differ by more than the bench allows. The
vco bench, whose rows have 55% or more of margin, takes 20 steps a period with
no step over 30 ps (up to 40 a period), windows of half a settling tail and at
least three periods three quarters of a tail after the start, and runs a point
again over 0.25% (it fails over 0.3%), which holds each band's end within
0.5% (`doc/failures/vco-bench-step-beat.md`). A point whose run aborts is run
again (`doc/failures/vco-bench-aborted-point.md`). The model bench keeps 40
steps a period, two windows of ten periods two tails after the start and a
retry over 0.05%. It measures both ends of every band that the search can
leave and the fast end of every band that decides a search; the other ends
are predicted from their measured neighbours, and every search is decided as
it would be with all ends measured. It measures five points on the slowest,
the middle and the fastest band that the search can leave, and takes the
inner points of the bands between them from the shapes of the measured bands
on either side, scaled to each band's own measured ends; the middle band's
points, predicted from the outer two alone, must lie within 0.5% or the bench
fails. s is the ratio of a band's frequency at the window's slow end to its
fast end, r the largest ratio of adjacent bands, k (1/f)·df/dvctl.

| Figure | typ | slow | fast |
|---|---|---|---|
| band 0 at the fast end (MHz) | 1650 | 1320 | 2098 |
| band 15 at the slow end (MHz) | 195.2 | 177.2 | 245.8 |
| s, largest | 0.42 | 0.52 | 0.39 |
| r, largest | 1.18 | 1.19 | 1.16 |
| k, secant across the window (/V) | 1.72 to 1.74 | 1.48 to 1.53 | 1.69 to 1.72 |
| raw duty of ck at 1000 / 500 MHz (%) | not printed (the dcc run stopped) | 50.55 / 49.19 | 47.75 / 48.18 |

x (the stages' rise to fall delay) and the raw duty of ck at the ends of the
fastest and slowest band are measured by `make vco-shape`, outside CI. On the
merged extraction of revision 3d53ccb (the ring with its restore stage, whose
circuits are those of this revision) x ran from 0.754 to 0.970 and the raw
duty from 47.82 to 52.12% at typ, slow, fast and slow_cold, inside the plan's
0.61 to 1.63 and 50 ±4% (`doc/failures/vco-output-path-cold.md`). ck toggled
at bands 0, 1, 8 and 15 at both ends of the window at the three corners and
the four crossings, and with every wiring capacitance of the output path's
nets raised by 20% in a copy of the extraction, band 0 still reached
1190.8 MHz at slow_cold's fast end (same note, hand runs).

At a fixed band and control the ring drifts with temperature
(`benches/ring_drift.py` by hand on the merged extraction, band 8 with the
bias block, -40 and 125 °C at each process, revision fd005b2, 276 s of CPU).
The drift D is the end-to-end ratio f(-40 °C)/f(125 °C). It is 0.923 to 0.938
at the window's fast end and 0.671 to 0.707 at its slow end, so a part
calibrated at one end of the range runs up to 1.084 times away at the fast end
and 1.491 times at the slow end at the other, against the plan's 1.08. At the
slow end the control PMOS sits near its threshold
(`doc/failures/vco-drift-slow-end.md`). The ring runs faster hot, so the
fast-end condition guards a part calibrated hot and run cold, and the
slow-end one a part calibrated cold and run hot. The fast-end condition,
(1 + m - q)/D_fast ≥ 1, holds at 1.038. The slow-end condition,
(1 + m + q)·r·s·D_slow ≤ 1, fails at 1.123 with the script's r = 1.22 and
s = 0.52 (about 1.10 with the largest r and s of the vco bench above), so the
drift stays listed (case_ring_drift). The model bench judges the lock points
that such a part reaches on the corner's own curves (Results, above), and
none was lost at the three corners or the four crossings.

The vco, dcc and model benches were run once at four crossings of process,
supply, temperature and passives on the merged extraction (`make crossings`'s
runs at revision fd005b2, `doc/crossings.md`, 6049 s of CPU). Every bench
ran through at every crossing. The ring reaches 1202 MHz at band 0's fast end
at slow_cold, and 118.5 to 340.6 MHz at band 15's slow end. The corrector
passes the clock at every crossing, slow_cold included, and holds the duty
within 49.38 to 51.86% except at slow_cold and 1000 MHz, where it reads
52.02%, just over the row (crossing_dcc_cold in the open list). Jitter
(estimate) is 12.06, 12.39 and 15.63 ps at slow_cold, fast_hot and
slow_fastrc and 8.57 ps at fast_slowrc, so three crossings miss it with the
slow corner; bandwidth 1.13 to 1.89 MHz, peaking at most 1.14 dB and lock
time at most 9.38 µs hold at all four.

The corrector runs on vreg, a regulated copy of vring whose only connection
to vring is a gate, so its state does not move the ring's frequency
(`doc/failures/loop-slow-drift.md`). The off banks' floating plates still let
the ring creep by about 0.04% after power-up and every band change
(case_bank_float in the open list).

In reset (rst, high while the logic's reference domain is in reset) the
corrector presets vc to mid-range with its integrator off, so its operating
point is defined before the ring has started. After reset it trims on its own
output while hold is high and on the converter's pin while hold is low. The
logic raises hold whenever en is low and lowers it on the third fb edge after
en, once the gate's open report has passed its synchroniser, so the corrector
never integrates a gated pin and meets every opening already settled on its
own output. The dcc bench's opening run starts from power-up, opens the gate
with rst, en and hold as the logic drives them, and judges every pulse at
clk_out from the opening (row gate_opening_pulse).

![tuning curves at typ](doc/plots/vco_curves_typ.png)

### Pump current

The pump's current is a fixed share of the ring's, so that Icp·k stays near
α/Rs and the bandwidth no longer follows the ring's k over band, lock point,
temperature and process. The pump holds replicas of the ring's two sources at
1/40 of their size: xmfr copies the fixed current from the bias block's unit
that gives the ring its icore, and xmtr with xrt copies the tuned current from
vctl through 80 times the ring's Rs, since half of the ring's tuned current
reaches vring. A cascoded NMOS mirror sums them, and the pump current is 8/15
of that sum, about 0.013 of the ring's total current, 1.4 to 5.7 µA over the
window and the corners (`circuits/pump.spice`,
`doc/failures/pump-ring-share.md`). Over every lock point that a search can
leave, those of a part calibrated at the other temperature end included, the
model bench on the merged extraction gives a bandwidth of 1.31 to 1.71 MHz at
the three corners and 1.13 to 1.89 MHz at the four crossings (Results above
and `doc/crossings.md`), where the pump on the bias block alone had given 1.40
to 1.95 MHz at typ and slow (schematic, pump-ring-share failure note).

### Layout

The ring is drawn by `layout/vco.py`, a KLayout script that places the kit's
PCells (SG13_dev) for the devices of `circuits/vco.spice` in a row of PMOS
over a mirrored row of NMOS, with the bank capacitors beside their switches,
the restore stage at the ring's output and every port labelled on metal (`make
gds`, build/gds/vco.gds). A pair of taps comes before the next device once
16 µm of the rows have passed since the last pair. The kit's deck passes a
shape of N+ active under LU.b when any part of it lies within 20 µm of a
substrate tie, so the script itself keeps every part of an NMOS within that
reach. The bias mirror xmtn1, 45 µm long, has a tie strip along its far side,
joined in Metal1 to the taps at its ends. It is still the strip of the second
cut, 943.7 × 128.9 µm; the compact cluster that the design review asks for
(the ring core as one cluster with the large mirrors and the gate filter's
capacitors beside it) is not drawn yet (ring_compact in the open list). LVS compares the drawing
with `circuits/vco.spice`, which carries no estimated wire loads. In its own
configuration (`signoff/vco.toml`, kind analog) the drawn ring passes DRC, LVS
and its extraction, and its own bench runs on that extraction: `signoff run
signoff/vco.toml` ended SIGNOFF PASS in the CI run of revision 4239ae2 (DRC, LVS, the extraction, range_high on it at the three corners, and the layout fault). The area row takes the
ring's bounding box, 121 655 µm², from the drawing and the rest of the IP
from device sizes (Results above). A planted fault, a gate contact left out of
the last finger (`tests/faults/vco_layout_missing_contact.patch`), is caught
by LVS.

Magic's extraction gives every finger of a PCell its own device, on which each
bench takes about twice its CPU. `make pex` therefore merges them
(`layout/fingers.py`) into the netlist that both configurations sign off on,
`build/pex/vco.spice`. Fingers with the same model, gate, bulk, w and l on the
same two diffusion nets, in either order, become one device with that w and
l, ng=1 and the kit's m set to the finger count. Every other instance
parameter is kept (the kit's models read pre_layout=0 on an extracted device),
and capacitors and resistors are copied as they are. The kit's m scales a
device's junctions as well, so a merged device carries its fingers' junction
totals on each net divided by m, with each finger's drain and source read in
its own order. Before it writes, the script checks the result against Magic's
netlist: every net's capacitance and every set of fingers' count, junction
areas and perimeters within 0.1%, and every other line unchanged. Its tests
plant a dropped parameter, a finger counted twice, junctions summed by keyword
and a merged device written with its drain and source swapped, and the check
refuses each, on a small case and on the ring's extraction.

On the second cut before its restore stage the merged ring ran at Magic's
frequencies to four digits (`python3 benches/extraction_ratio.py --reference
build/extracted/vco.spice --extracted build/pex/vco.spice --corners typ`,
revision 654a2b3), on 17.5 s of transient CPU against 82.5 s:

| Band, vctl | Magic's netlist (MHz) | Merged (MHz) | Ratio |
|---|---|---|---|
| 0, 0.25 V | 1666.6 | 1666.6 | 1.00000 |
| 0, 0.75 V | 705.4 | 705.4 | 1.00000 |
| 8, 0.25 V | 707.5 | 707.5 | 1.00000 |
| 8, 0.75 V | 299.8 | 299.8 | 0.99999 |
| 15, 0.25 V | 474.2 | 474.2 | 1.00000 |
| 15, 0.75 V | 201.4 | 201.4 | 0.99987 |

Each bench of `signoff/enaclk.toml` that simulates the ring was run once at
typ on the merged extraction and on the schematic before the restore stage,
one bench a run (`signoff sim signoff/enaclk.toml BENCH --corner typ -j 1`,
with `--schematic` for the schematic). Two schematics are compared:
`circuits/vco.spice` without wiring, and the same file at revision e1f9006
with its estimated wire loads, which CI simulated before the extraction. CPU
is the user and system time of the whole command (`/usr/bin/time`):

| Bench | Schematic with wire loads (s) | Schematic without (s) | Merged extraction (s) | Revisions |
|---|---|---|---|---|
| vco | 125.3 | 141.5 | 110.6 | 1cb9fc6 with wire loads and extracted, 29d90e4 without wiring |
| loop | 543.9 | 478.8 | 490.8 | 1cb9fc6 with wire loads, 29d90e4 without wiring and extracted |
| model | not run | 1042.1 | 1012.6 | 29d90e4 without wiring, 1cb9fc6 extracted |
| dcc | 632.9 | stopped at 313.5 | 658.1 | 1cb9fc6 with wire loads, 29d90e4 without wiring, ff8e95e extracted |

The dcc bench is the one bench that costs more CPU on the extraction than on
the schematic with its wire loads, 4% more. Its step is fixed at 20 ps, as the
loop bench's transistor run is at 25 ps, so neither gains from the extracted
ring's lower speed, while each step carries the wiring capacitors. The runs
were not profiled, and the excess is not mended (ring_layout in the open list).

The extraction ratio, the merged extraction's frequency over the schematic's
(without wire loads) at bands 0, 8 and 15 at both ends of the control window,
read on ring node n1 (`make extraction-ratio` at revision fd005b2, the ring
with its restore stage, 2.5 minutes of CPU):

| Corner | band 0, fast / slow end | band 8, fast / slow end | band 15, fast / slow end |
|---|---|---|---|
| typ | 0.591 / 0.588 | 0.830 / 0.834 | 0.906 / 0.910 |
| slow | 0.579 / 0.574 | 0.839 / 0.835 | 0.913 / 0.911 |
| fast | 0.606 / 0.602 | 0.827 / 0.833 | 0.902 / 0.908 |

Band 0 on the extraction reaches 1651.2, 1321.4 and 2097.9 MHz at the
window's fast end at typ, slow and fast in the same run, and 1202 MHz at
slow_cold (`doc/crossings.md`), above the 1190 MHz that the plan keeps for
the search's margin.

![the drawn ring](doc/plots/vco_layout.png)

## Use

The project needs these tools on the machine: ngspice (45), the IHP SG13G2
PDK under `PDK_ROOT`, g++ with C++17, python3 with numpy, Verilator, Icarus
Verilog, Yosys, KLayout (with the kit's PCells for the ring's layout), and `signoff`, the sign-off command that runs every bench at
the corners of the locked limits and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failed item is on the open list, `signoff/pending`. `.ci/run`
installs what is missing from the distribution and runs `make test`.

A first look at typ, in about 20 minutes of CPU: the model's rows and cold
start on the committed typ parameters, the logic bench, and the two-run loop
bench.

    make typ

The project's own tests, then the whole sign-off of both configurations
(`signoff/enaclk.toml`, kind models, and `signoff/vco.toml`, the ring's own
configuration of kind analog, which judges the drawn ring's DRC, LVS and
extraction):

    make test

Longer runs, recorded outside CI:

| Target | What it runs | CPU |
|---|---|---|
| `make loop-whole CORNER=typ` | the whole transistor loop from the phase step, on the merged extraction | 62 to 98 minutes for the closed run at revision 3f093ad, on a shared machine |
| `make extraction-ratio` | the merged extraction against the schematic at bands 0, 8 and 15 at each corner | about 2.5 minutes |
| `make ring-drift` | the ring's end-to-end drift over temperature at band 8 with the bias block (schematic; ENACLK_CELLS=build/pex/cells.spice for the extraction) | about 5 minutes |
| `make model-params` | the model bench at each corner on the merged extraction, copied to `tests/cases/model_*.txt` for the logic bench | 12 to 21 minutes a corner |
| `make model-supply` | the model bench at typ at 1.26 and 1.14 V, for the logic bench's supply step | about 30 minutes |
| `make crossings` | the vco, dcc and model benches at four crossings on the merged extraction, written to `doc/crossings.md` | about 100 minutes (6049 s at revision fd005b2) |
| `make plots` | tuning curves at typ from `tests/cases/model_typ.txt` and the lock transient from a whole run's waves (`WAVES=`; needs matplotlib) | seconds |
| `make gds`, `make pex`, `make plots-layout` | the drawn ring, its merged extraction and its picture | seconds |

`make loop`, `make vco` and `make bench-NAME` run one bench at `CORNER`
outside sign-off. `make model-filter` runs the model's bandwidth and peaking
rows on the committed typ parameters with the filter measured now (seconds).

### CI time

The last run of `.ci/run` was on a clean clone of revision 4239ae2, with
CI=true and an empty HOME (`time bash .ci/run`), on all 8 cores of the
machine. It exited 0, with SIGNOFF OPEN for `signoff/enaclk.toml` (25 of 33
spec items passed, every failure on the open list) and SIGNOFF PASS for
`signoff/vco.toml`, and caught every planted fault of CI. It took 46 min 52 s
wall and 279.7 minutes of user CPU, more CPU than any 2-core run, for a reason
that was not looked into.

The 2-core run before it, of revision 8a6ade4 (`taskset -c 0,1`, so that
signoff also saw 2, with no other job on the machine), took 114 min 50 s wall
and 220.9 minutes of CPU and ended SIGNOFF FAIL. The loop bench at fast found
no operating point for its warm start and stopped before its transistor run,
which revision 4239ae2 mends (loop-warm-op-restore failure note). That run is
therefore short of the loop bench's check at fast, and no complete 2-core run
of the present revision was made. Both that run and the run of 3f093ad were
over the 120 minutes that CI must land in and the plan's 150 minutes of CPU
(ci_time in the open list). Whole transistor runs of the loop bench ran on one
or two of the other six cores throughout the run of 3f093ad.

Two earlier 2-core runs, of revisions 5dd3456 and 4278a2c, with no other job
of the project on the machine, gave every figure the same and took 54 min
50 s and 107.7 minutes of CPU, and 68 min 10 s and 134.1 minutes. The second
took a quarter more CPU in every bench, and the run of 3f093ad more again, for
a reason that was not looked into.

| Run | Wall time | User CPU |
|---|---|---|
| 2 cores, 5dd3456 | 54 min 50 s | 107.7 min |
| 2 cores, 4278a2c | 68 min 10 s | 134.1 min |
| 2 cores, 3f093ad | 123 min 6 s | 233.1 min |
| 2 cores, 8a6ade4, stopped at the loop bench's warm start at fast | 114 min 50 s | 220.9 min |
| 8 cores, 4239ae2 | 46 min 52 s | 279.7 min |

CPU by bench, summed over its runs (s):

| Bench | Runs | 5dd3456 | 4278a2c | 3f093ad |
|---|---|---|---|---|
| model | 3 corners | 2444 (typ 1067, slow 617, fast 760) | 3260 (typ 1388, slow 785, fast 1087) | 4192 (typ 1698, slow 1107, fast 1387) |
| loop | 3 corners, N = 10 at slow and fast | 2314 (typ 501, slow 822, fast 991) | 3031 (typ 699, slow 1089, fast 1243) | 3990 (typ 907, slow 1422, fast 1661) |
| vco | 3 corners | 317 | 356 | 506 |
| dcc | 3 corners and 10 mismatch samples | 331 (6 runs) | 356 (6 runs) | 918 (10 runs) |
| dcc, opening run | 3 corners | | | 1665 |

The dcc bench's CPU counts the runs that printed it; a run that stops
unsettled prints none.

The plan budgets 150 minutes of CPU for the whole specification: about 110 for
the benches of the loop, model, ring, corrector, gate, divider and pump, 20
for the loop bench at N = 10 at slow and fast, and 20 for the drawn ring's
checks, the logic's flow and the reference loss in the loop bench's
transistor run. The logic's flow and the reference loss are not built yet.

Three planted faults run in CI and each is caught. The layout's fault (a gate
contact left out of the ring's last finger) is caught by LVS in the ring's own
configuration. logic_bench catches the logic's fault. The filter's fault (R1
drawn at half its width) is caught by `make model-filter`, which measures the
filter on the patched copy, runs the model on the committed typ parameters
with that filter, and fails on the bandwidth rows of the locked limits: bw_max
3.41 MHz against 2 on the parameter files of this revision (a hand run on a
patched copy). The same patch, the ring's Rs with its width and length
swapped, the stand-in's offset (`loop_standin_offset`) and the leak into vctl
(`loop_vctl_leak`) run with `signoff run --release`, since each reruns the
model or the loop bench at every corner. No release run was made at this
revision. On patched copies by hand, R1 at half width gave bw_max 3.59 MHz at
typ through the whole model bench before the ring's second cut, Rs swapped
stopped the ring at band 0's fast end and the model bench with it, which is
no catch (listed), and the stand-in's offset and the leak were refused at slow
on the merged extraction before the restore stage (Closed loop, above).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per block, and the top `enaclk.spice` |
| `layout/` | the ring's layout script |
| `rtl/` | the control logic, `enaclk_ctrl` |
| `model/` | the loop model and the logic bench around it |
| `benches/` | block benches (plain ngspice decks) and the command benches of sign-off |
| `meas/` | the measurement tool (C++): edges, frequency, phase error, ripple and spur, duty, pulse widths, a status flag against its control |
| `tests/` | unit tests of the measurements, the model and the benches, the logic's reset test, planted faults (`tests/faults/`), and test inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `doc/` | the logic, model and noise manuals, the design review table, notes on design failures (`doc/failures/`) and plots with their scripts (`doc/plots/`) |
