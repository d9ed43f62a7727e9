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

The ring is drawn, and both configurations now simulate its extraction with
the parallel fingers merged (Layout below). The tables below were recorded
before that change: apart from the rows marked extracted, their transistor
figures come from the schematic (transistors with junction areas and
estimated wire loads), whose ring runs up to 1.5 times faster than the drawn
one (Layout below). Single runs of each bench at typ on the merged
extraction are recorded under Layout, where the loop bench missed lock. The run column names the bench that made each figure: *model* is
the model bench (the loop model fitted from block benches at that corner),
*two-run* the loop bench's substitute for the whole transistor loop (below),
*whole* the whole transistor loop recorded outside CI, and the others are the
block benches. Jitter is always an estimate from simulated sensitivities and
device noise. Rows that are not met or not built are listed in
`signoff/pending`.

Every figure of the two tables below comes from the clean-clone CI rehearsal
of revision 8d8c4e7 on 2 cores (`bash .ci/run`, `build/signoff/enaclk/` and
`build/signoff/vco/`), which runs each bench at each corner. The circuits are
the ring's second cut: pull-downs starved from a copy of a third of the ring
current, stage PMOS at two fingers, fixed sources behind a 10 kHz gate filter
and degenerated tuned mirrors, and the pump's current as a share of the
ring's with a cascoded mirror.

| Row | Limit | typ | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 214.8 | 192.6 | 272.5 | met | vco |
| range_high (MHz) | ≥ 1000 | 2072 | 1666 | 2590 | met on the schematic | vco |
| range_high, extracted ring (MHz) | ≥ 1000 | 1669.9 | 1346.9 | 2118.3 | met on the extraction | vco_ring, ring's own configuration |
| band_overlap (%) | ≥ 10 | 84.86 | 75.12 | 90.01 | met | vco |
| bandwidth_low (MHz) | ≥ 0.5 | 1.50 | 1.24 | 1.61 | met | model |
| bandwidth_high (MHz) | ≤ 2 | 1.58 | 1.38 | 1.67 | met | model |
| peaking (dB) | ≤ 1.5 | 0.79 | 0.77 | 0.88 | met | model |
| jitter (ps, estimate) | ≤ 12 | 9.65 | 15.45 | 7.53 | unmet at slow (listed) | model |
| lock_time (µs) | ≤ 15 | 7.58 | 8.04 | 6.96 | met | model |
| holdover (%, stretch) | ≤ 2 | 0.012 | 0.008 | 0.027 | met | model |
| area (µm², estimate) | reported | 66 399 | | | | model, from device sizes |
| lock_typical | locked = 1 | 1 | | | met | two-run |
| lock | locked = 1 | 1 | 1 | 1 | met | two-run |
| model_agreement (%) | ≤ 20 | 1.16 | 0.55 | 1.42 | met | two-run and model |
| spur (dBc) | ≤ -35 | -67.96 | -73.73 | -69.62 | met | two-run, cycles in lock on transistors |
| power (mW) | ≤ 15 | 3.437 | | | met | two-run, cycles in lock on transistors |
| duty (%) | 48 to 52 | 49.48 to 50.96 over the three corners | | | met | dcc, ck from the ring |
| duty_mismatch (%) | 48 to 52 | 49.67 to 51.16 over 10 samples | | | met | dcc |
| gate_pulse (%) | ≥ 40 | 50.02 | 50.23 | 49.75 | met | gate |
| logic_bench | 0 failures | 0 | | | met | logic bench around the model |
| logic_reset | 0 unknown | 0 | | | met | Icarus reset test |
| refloss_pulse, refloss_flag | | | | | not built | the loop bench's transistor run |
| slack_setup, slack_hold, route_violations, logic_power | | | | | not built | the logic's flow |

The project's own rows, for findings of the design review that no locked row
holds:

| Row | Limit | typ | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| loop_gain_match (%) | ≤ 10 | 1.43 | 3.12 | 4.7 | met | two-run and model |
| cross_lock_lost | = 0 | 0 | 0 | 0 | met | model |
| divider_2ghz, divider_1ghz | = 1 | 1 | 1 | 1 | met | divider |
| pump_match (%) | ≤ 5 | 0.059 | 0.094 | 0.040 | met | pump |
| pump_leak (nA) | ≤ 40 | 0.013 | 0.088 | 0.027 | met | pump |

The model judges every lock point that a search can leave, including those of
a part calibrated at the other end of the temperature range and run at this
corner: the model bench measures the fast ends of the bands that a search
visits at the other temperature end (both ends at typ), runs the logic's
search on them for every N, and takes each lock point on the corner's own
curves (`doc/model.md`). cross_lock_lost counts the bands that such a search
leaves but whose curve at the corner cannot reach N·f_ref inside the window.
With the pump's current a share of the ring's, the bandwidth stays within
1.24 to 1.67 MHz over every such lock point at the three corners. The open
loop carries the divider's delay at each modulus. The ring's lag behind vctl,
the pump's charge tail and the noise are measured at the lock points that
decide bw_max, bw_min, peaking and jitter, and blended in vctl between them
(`doc/failures/model-records-one-point.md`). Lock time is the worst over four
phases of the divider at the pump's release.

The parameter files in `tests/cases/model_typ.txt`, `model_slow.txt` and
`model_fast.txt`, which the logic bench, `make typ` and `make model-filter`
read, were made by the model bench on the circuits before the second cut
(`make model-params`) and were not made again; the model reads them as before.

The model's jitter shares at the worst lock point (model bench in the same
rehearsal, estimates from the noise bench, ps):

| Source | typ | slow | fast |
|---|---|---|---|
| filter resistor R1 | 5.36 | 10.33 | 6.77 |
| bias and mirrors into the ring | 3.69 | 7.41 | 4.63 |
| ring's own stages | 2.96 | 7.33 | 4.03 |
| ring's Rs and control device | 1.63 | 3.25 | 2.04 |
| pump | 1.71 | 3.58 | 2.33 |
| reference buffer and divider | under 0.1 | under 0.1 | under 0.1 |
| root-sum-square | 9.65 | 15.45 | 7.53 |

The third attempt at the jitter row (`doc/failures/vco-noise-attempt-3.md`)
cut the bias and mirrors' share at slow from 13.6 to 7.4 ps. At slow the
bandwidth now sits near 1.2 to 1.4 MHz, where the filter resistor is the
largest share, and R1 at a quarter with C1 four times larger gave 5.0 ps for
about 80 000 µm² more cap_cmim in a hand run, still above the plan's 4.5 ps
(`doc/failures/pump-ring-share.md`). The kick sensitivities behind the ring's
share move by a few percent with the time step of the noise bench's kick run,
which bounds how finely that share is resolved.

The plot below is `make plots-noise` on the model bench's parameter file at typ
from a CI rehearsal before the ring's second cut (model, estimate); it was not
made again on the second cut.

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
crosses 1000 MHz. In every run vctl stays within 10 mV of that point.

The settling run keeps the bias, PFD, pump, filter and pre-charge on
transistors and replaces the ring and the divider by a stand-in fitted at the
same corner (`benches/behavioural_ring.spice`: the ring's measured curve and
the divider's measured delay). It runs 2.3 µs after a 1 ns phase step and must
meet the lock criterion below. The whole transistor loop then starts from the
settling run's state (every node of the bias, pump, filter and pre-charge),
runs 37 ns with the PFD held clear so that the ring, divider, corrector and
gate get going, holds lock for 2 reference cycles, and takes a 1 ns step for 10
more cycles. The reference of the transistor run takes its phase from one fb
edge of the warm start and then keeps the source's own 20 ns period, so a ring
that runs off N·f_ref shows as a drift of the error. The spur and power come
from the reference period in lock on transistors that follows the first
comparison after the PFD's release.

locked is 1 when the settling run locks, the transistor run's correction has
the right sign, its ck edges agree with N times the length of every reference
period within one edge (and over the whole run within one), and the run's
departure from the model's response to the same step,
d[k] = e[k] - e_model[k], fitted as d[k+1] - d[k] = -g·d[k] + c with the
model's g, predicts a settled error c/g within 100 ps with an offset c under
20 ps (0.1% of the reference period). The transistor errors alone cannot be
held to this, since the ring's lag and the integral path bend the decrement
over ten cycles, and a fit of them gives c/g near -500 ps at every corner for
a loop that locks (`doc/failures/loop-lock-verdict.md`). A planted fault
(`tests/faults/loop_standin_offset.patch`, run with `signoff run --release`)
fits the settling run's stand-in 0.5% above the ring's curve. On a patched copy
at typ its settling run locked, and the transistor run gave c = 77.9 ps and
c/g = 886 ps, so locked = 0. A unit test holds the verdict on that run's
recorded errors and on those of an unpatched run.

The loop model is run on the same step from a parameter file that the bench
writes from its own measurements, including the capacitance that the pump,
the ring's control device, the pre-charge and the route add to vctl
(0.23 pF at typ beside the filter's 0.40 pF). agreement_pct is the largest
difference of the per-cycle errors as a share of the step. loop_gain_match
compares the per-cycle correction factor g, fitted as
e[k+1] - e[k] = -g·e[k] + c over the 10 cycles, between the model and the
transistors. The transistors' first correction after the step is weaker than a
model without delays gives, because the ring lags vctl by 2 to 5 ns and the pump
delivers part of its charge after the pulse. The bench measures both on their
own blocks at the corner (`benches/delays.py`) and gives them to the model.

| Figure | typ | slow | fast |
|---|---|---|---|
| chosen band | 3 | 1 | 7 |
| preset vctl (V) | 0.4476 | 0.4855 | 0.3973 |
| Kvco at the lock point (MHz/V) | -1467.1 | -1554.0 | -1215.0 |
| settling run: largest error, spread (ps) | 17.9, 5.6 | 12.0, 3.7 | 30.1, 7.8 |
| transistor run: step (ps) | 992.4 | 992.6 | 987.5 |
| correction factor, transistors / model | 0.0894 / 0.0877 | 0.0862 / 0.0833 | 0.0766 / 0.0759 |
| settled error c/g and offset c against the model (ps) | -26.8, -2.35 | -59.7, -4.97 | 24.1, 1.83 |
| vctl ripple at 50 MHz in lock (mV) | 0.067 | 0.039 | 0.035 |
| CPU of the bench, summed over its runs (s) | 506 | 494 | 549 |

The loop is taken as locked when, over the last 16 reference cycles, the phase
error between ref and fb at the PFD never exceeds 100 ps, varies by at most
20 ps, and the mean output frequency is within 0.1% of 1000 MHz. The spur is
20·log10(Kvco·A1/(2·f_ref)) from the amplitude A1 of the 50 MHz component of
vctl and the band's Kvco at the lock point.

The spur comes from the one reference period in lock before the step, at the
transistor run's 25 ps step. It differs by up to 5 dB from the whole runs
below, which measure it over 16 cycles, and every corner stays 24 dB or more
inside the row.

### Whole transistor runs

The whole transistor loop from the same preset and a 1 ns step, 2.5 µs long,
is the make target `loop-whole` (`make loop-whole CORNER=slow`). It is run once
at each corner outside CI and recorded here. Row lock at a corner stands only
while this run locks there too.

| Figure | typ | slow | fast |
|---|---|---|---|
| chosen band | 3 | 1 | 7 |
| preset vctl (V) | 0.4476 | 0.4855 | 0.3973 |
| Kvco at the lock point (MHz/V) | -1467.1 | -1554.0 | -1215.0 |
| phase error at the step (ps) | 1000.2 | 1003.6 | 1001.0 |
| largest error, last 16 cycles (ps) | 34.37 | 57.22 | 48.67 |
| spread of the error, last 16 cycles (ps) | 1.86 | 1.38 | 3.40 |
| fout, last 16 cycles (MHz) | 999.9999 | 1000.0047 | 999.9917 |
| duty at clk_out (%) | 49.97 | 50.40 | 49.49 |
| vctl ripple at 50 MHz (mV) | 0.0383 | 0.0502 | 0.0444 |
| spur (dBc) | -65.01 | -62.16 | -65.35 |
| power (mW) | 2.244 | 1.805 | 2.903 |
| locked | 1 | 1 | 1 |
| CPU of the closed run (s) | 5163 | 4779 | 5473 |

These runs were made on the schematic before the ring's second cut (`make
loop-whole` at revision 5dae7e8, on the corrector with its damped duty loop),
three at a time beside a CI rehearsal, and were not made again on the second
cut; row lock on the second cut rests on the two-run check. Every one locked
at its corner. At slow the drift of the first loop is gone:
the error ends at -57 ps with a spread of 1.4 ps.

![lock transient at typ](doc/plots/lock_typ.png)

## Ring

Tuning figures from the vco bench (each band at the window's ends) and the model
bench, on the schematic at this revision. Each point is a transient of its own
from the operating point at its control, measured over two adjacent windows
after a settling start, and run again with a longer start and a finer step when
the windows differ by more than the bench allows. The vco bench, whose rows have
55% or more of margin, takes 20 steps a period with no step over 30 ps (up to 40
a period), windows of half a settling tail and at least three periods three
quarters of a tail after the start, and runs a point again over 0.25% (it fails
over 0.3%), which holds each band's end within 0.5%
(`doc/failures/vco-bench-step-beat.md`). In hand runs at the three corners its
ends lay within 0.21% of the former bench's at 40 steps a period. The model
bench keeps 40 steps a period, two windows of ten periods two tails after the
start and a retry over 0.05%. It measures both ends of every band that the
search can leave and the fast end of every band that decides a search. The other
ends are predicted (5, 11 and 10 of 32 at typ, slow and fast): a fast end from
the periods of its measured neighbours, a slow end from the slow-to-fast ratio
of the nearest band measured at both ends. Every search is then decided as it
would be with all ends measured, and on the former bench's full measurements the
predictions missed by at most 0.48%. It measures five points on the slowest, the
middle and the fastest band that the search can leave, and takes the inner
points of the bands between them from the shapes of the measured bands on either
side, scaled to each band's own measured ends. The bands share one tuned current
and differ only in their load, so the shapes carry over: the middle band's
points, predicted from the outer two alone, miss by at most 0.5% or the bench
fails (0.03 to 0.10% in the rehearsal). s is the ratio of a band's frequency at
the window's slow end to its fast end, r the largest ratio of adjacent bands, k
(1/f)·df/dvctl.

| Figure | typ | slow | fast |
|---|---|---|---|
| band 0 at the fast end (MHz) | 2072 | 1666 | 2590 |
| band 15 at the slow end (MHz) | 214.8 | 192.6 | 272.5 |
| s, largest | 0.43 | 0.53 | 0.39 |
| r, largest | 1.20 | 1.23 | 1.18 |
| k, secant across the window (/V) | 1.69 to 1.71 | 1.44 to 1.47 | 1.66 to 1.68 |
| raw duty of ck at 1000 / 500 MHz (%) | 47.68 / 48.38 | 48.42 / 49.39 | 47.59 / 47.73 |

These come from the vco and dcc benches in the CI rehearsal of revision
8d8c4e7 (schematic). With the pull-downs starved, the raw duty at the lock
points lies within the plan's 50 ±4% at every corner. x and the raw duty at
the window's ends are measured by `make vco-shape`, outside CI, and were not
run at this revision (`doc/failures/vco-pulldown-starve.md` has the figures of
the revision before).

At a fixed band and control the ring drifts with temperature (`make
ring-drift`, band 8 with the bias block, -40 and 125 °C at each process, on the
schematic of revision 8d8c4e7, 264 s of CPU). The drift D is the end-to-end
ratio f(-40 °C)/f(125 °C). It is 0.934 to 0.945 at the window's fast end and
0.680 to 0.718 at its slow end, since the ring runs faster hot, so a part
calibrated at one end of the range runs up to 1.071 times away at the fast end
and 1.470 times at the slow end at the other. The second cut's sources moved
the fast end inside the plan's 1.08 but left the slow end, where the control
PMOS sits near its threshold, further out than before (1.391). The search
condition for a part calibrated cold and run hot, (1 + m - q)/D_fast ≥ 1,
holds at 1.051. The one for a part calibrated hot and run cold,
(1 + m + q)·r·s·D_slow ≤ 1 with r = 1.22 and s = 0.52, fails at 1.108, so
the drift stays listed (case_ring_drift). The model bench judges the lock
points that such a part reaches on the corner's own curves (Results, above),
and none was lost at the three corners.

The vco, dcc and model benches were run once at four crossings of process,
supply, temperature and passives (`make crossings`, `doc/crossings.md`). Two
crossings meet every row but jitter. At slow and cold (ss, 1.14 V, -40 °C) the
corrector stops passing the clock at 1000 MHz, and a diagnostic run of the model
bench gave bw_max 2.34 MHz. At fast with slow passives the dcc bench found the
duty unsettled at 500 MHz, inside its row. Each is on the open list.

The corrector now runs on vreg, a regulated copy of vring whose only
connection to vring is a gate, so its state no longer moves the ring's
frequency (`doc/failures/loop-slow-drift.md`). The ring's tuned mirrors are
1:1 with an Rs 13 times shorter than before, which cut the mirrored noise of
Rs and the mirror diodes (`doc/failures/vco-noise-attempt-1.md`). The raw duty,
the headroom for extraction and the off banks' floating plates are left for
the ring's second cut (open list).

![tuning curves at typ](doc/plots/vco_curves_typ.png)

### Pump current

The plan takes the pump's current as a fixed share of the ring's, so that
Icp·k stays near α/Rs and the bandwidth no longer follows the ring's k. A
first cut of it (a pump holding 1/40 replicas of the ring's fixed and tuned
sources and mirroring 7/15 of their sum, `doc/failures/pump-ring-share.md`) held
the bandwidth over every lock point to 1.32 to 1.35 MHz at typ, 1.13 to
1.19 MHz at slow and 1.43 to 1.46 MHz at fast (hand runs of the model bench,
schematic). It is not in the pump. At slow its smaller current moved the
loop's phase error at the end of the whole transistor run from -57 to -89 ps,
which still locked, and the two-run lock check predicted a settled error of
-138 ps, outside the lock criterion's 100 ps. The jitter estimate at slow also
rose from 17.0 to 23.9 ps with the lower bandwidth. The pump therefore still
takes 3.6 µA from the bias block, and bandwidth_high misses at slow for a part
calibrated at the other temperature end (open list). Block benches of the PFD
and that pump put the balance at -32 ps at slow, and the rest of the error was
the filter still following a ring that speeds up at a held control, as the off
banks' floating plates settle (`doc/failures/pump-static-offset.md`). With the
smaller current the loop follows that creep with a larger error, so the plates
must be held before the pump's share can go in.

### Layout

The ring is drawn by `layout/vco.py`, a KLayout script that places the kit's
PCells (SG13_dev) for the devices of `circuits/vco.spice` in a row of PMOS
over a mirrored row of NMOS, with the bank capacitors beside their switches and
every port labelled on metal (`make gds`, build/gds/vco.gds). LVS compares it
with `circuits/vco.spice`, which carries no estimated wire loads. In its own
configuration (`signoff/vco.toml`, kind analog) it passes DRC and LVS (138
devices and 10 ports), and the extraction holds 2367 fF of wiring capacitance
(`signoff run signoff/vco.toml --only drc,lvs,pex` at revision 654a2b3). Its
bounding box is 128 338 µm², which the area row takes as the ring's area.
A planted fault, a gate contact left out of the last finger
(`tests/faults/vco_layout_missing_contact.patch`), is caught by LVS.

Magic's extraction gives every finger of a PCell its own device, 614
transistors for the ring, on which each bench takes several times its CPU.
`make pex` therefore merges them (`layout/fingers.py`) into the netlist that
both configurations sign off on, `build/pex/vco.spice`, with 76 transistors.
Fingers with the same model, gate, bulk, w and l on the same two diffusion nets,
in either order, become one device with that w and l, ng=1 and the kit's m set
to the finger count. Every other instance parameter is kept (the kit's models
read pre_layout=0 on an extracted device), and capacitors and resistors are
copied as they are. The kit's m scales a device's junctions as well, so a
merged device carries its fingers' junction totals on each net divided by m,
with each finger's drain and source read in its own order. Before it writes,
the script checks the result against Magic's netlist: every net's
capacitance and every set of fingers' count, junction areas and perimeters
within 0.1%, and every other line unchanged. Its tests plant a dropped
parameter, a finger counted twice, junctions summed by keyword and a merged
device written with its drain and source swapped, and the check refuses each,
on a small case and on the ring's extraction.

The merged ring runs at Magic's frequencies to four digits
(`python3 benches/extraction_ratio.py --reference build/extracted/vco.spice
--extracted build/pex/vco.spice --corners typ`, revision 654a2b3), on 17.5 s
of transient CPU against 82.5 s:

| Band, vctl | Magic's netlist (MHz) | Merged (MHz) | Ratio |
|---|---|---|---|
| 0, 0.25 V | 1666.6 | 1666.6 | 1.00000 |
| 0, 0.75 V | 705.4 | 705.4 | 1.00000 |
| 8, 0.25 V | 707.5 | 707.5 | 1.00000 |
| 8, 0.75 V | 299.8 | 299.8 | 0.99999 |
| 15, 0.25 V | 474.2 | 474.2 | 1.00000 |
| 15, 0.75 V | 201.4 | 201.4 | 0.99987 |

Each bench of `signoff/enaclk.toml` that simulates the ring was run once at
typ on the merged extraction and on the schematic, one bench a run
(`signoff sim signoff/enaclk.toml BENCH --corner typ -j 1`, with `--schematic`
for the schematic). The gate bench simulates the gate alone. Two schematics
are compared: `circuits/vco.spice` as it now stands, without wiring, and the
same file at revision e1f9006 with its estimated wire loads, which CI
simulated before the change. CPU is the user and system time of the whole
command (`/usr/bin/time`), each bench's two ngspice workers included:

| Bench | Schematic with wire loads (s) | Schematic without (s) | Merged extraction (s) | Revisions |
|---|---|---|---|---|
| vco | 125.3 | 141.5 | 110.6 | 1cb9fc6 with wire loads and extracted, 29d90e4 without wiring |
| loop | 543.9 | 478.8 | 490.8 | 1cb9fc6 with wire loads, 29d90e4 without wiring and extracted |
| model | not run | 1042.1 | 1012.6 | 29d90e4 without wiring, 1cb9fc6 extracted |
| dcc | 632.9 | stopped at 313.5 | 658.1 | 1cb9fc6 with wire loads, 29d90e4 without wiring, ff8e95e extracted |

On the extraction at typ the vco bench gave range_low 201.5 MHz, range_high
1670 MHz and a band overlap of 87.32%, and the model bench a bandwidth of 1.51
to 1.59 MHz, peaking of 0.78 dB, jitter of 10.67 ps (an estimate from simulated
sensitivities and device noise) and a lock time of 7.38 µs.

The dcc bench's band, control and start nodes came from the schematic with
its wire loads. On the extraction they put the ring at 850.2 MHz for the
1000 MHz output, more than the bench's 3% from it, so the bench stopped
(revision 1cb9fc6), and on the schematic without wiring at 1176.3 MHz. They
now come from the bench's band search, curves and full runs from the
corrector's preset on the merged extraction at each corner (the bench's
crossing path, now `--search`), and the row above is the bench at typ on them.
The duty was 50.26% at 1000 MHz and 50.15% at 500 MHz, but mismatch samples 1,
5 and 7 of 10 did not settle at 1000 MHz in the short run, at 51.69 to 52.72%
and still falling (open list). The dcc bench is the one bench that costs more
CPU on the extraction than on the schematic with its wire loads, 4% more, although three
samples stopped after their first output (52 to 63 s a run on the schematic,
60 to 81 s on the extraction). Its step is fixed at 20 ps, as the loop bench's
transistor run is at 25 ps, so neither gains from the extracted ring's lower
speed, while each step carries its 716 wiring capacitors. The runs were not
profiled, and the excess is not mended (open list).

On the extraction the loop bench chose band 2 at 0.418 V, and its two-run
check missed lock at typ: the transistor run's departure from the model fitted
an offset c of 6.48 ps a cycle and a settled error c/g of 102.0 ps, just over
the criterion's 100 ps, where the schematic with its wire loads gave 1.51 ps
and 26.3 ps in band 3 (open list). The loop bench costs 2.5% more on the
extraction than on the schematic without wiring, which chose band 5. Its
stages took the same CPU within 8 s each, the most in the curve around the
lock point (34 s against 26 s) and the transistor run (233 s against 226 s).
Against the schematic with its wire loads, which CI simulated before, the
extraction costs 10% less.

The extraction ratio, the extracted ring's frequency over the schematic's at
bands 0, 8 and 15 at both ends of the control window, is measured on a ring
node (`make extraction-ratio` on Magic's netlist of the second cut, against the
schematic with its estimated wire loads, before the merge):

| Corner | band 0, fast / slow end | band 8, fast / slow end | band 15, fast / slow end |
|---|---|---|---|
| typ | 0.679 / 0.673 | 0.831 / 0.825 | 0.895 / 0.888 |
| slow | 0.673 / 0.667 | 0.840 / 0.831 | 0.904 / 0.894 |
| fast | 0.691 / 0.682 | 0.828 / 0.820 | 0.889 / 0.881 |

Band 0 on the extraction reaches 1669.9, 1346.9 and 2118.3 MHz at the
window's fast end at typ, slow and fast (vco_ring bench in the ring's own
configuration, results above), above the 1190 MHz at slow that the plan keeps
for the search's margin, but at slow and cold the output path stops ck in
bands 0 and 1 (vco_headroom in the open list). On the first extractions ck stopped at
band 0 at every corner, because the output path's nets carry no estimated load
in the schematic; a compact placement mended it, with little margin
(`doc/failures/layout-output-path.md`).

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
| `make loop-whole CORNER=typ` | the whole transistor loop from the phase step | 45 to 52 minutes |
| `make extraction-ratio` | the merged extraction against the schematic at bands 0, 8 and 15 at each corner | about 2.5 minutes |
| `make ring-drift` | the ring's end-to-end drift over temperature at band 8 with the bias block | about 5 minutes |
| `make model-params` | the model bench at each corner, copied to `tests/cases/model_*.txt` for the logic bench | about 20 minutes a corner |
| `make model-supply` | the model bench at typ at 1.26 and 1.14 V, for the logic bench's supply step | about 30 minutes |
| `make crossings` | the vco, dcc and model benches at four crossings, written to `doc/crossings.md` | about 2.5 hours |
| `make plots` | tuning curves and the lock transient at typ (needs matplotlib) | seconds |
| `make gds`, `make pex`, `make plots-layout` | the drawn ring, its merged extraction and its picture | seconds |

`make loop`, `make vco` and `make bench-NAME` run one bench at `CORNER`
outside sign-off. `make model-filter` runs the model's bandwidth and peaking
rows on the committed typ parameters with the filter measured now (seconds).

### CI time

Two rehearsals of `.ci/run` ran on clean clones with CI=true and an empty
HOME (`time bash .ci/run`). The first, of revision 8d8c4e7, was held to 2
cores (`taskset -c 0,1`, so that signoff also saw 2). The second, of revision
bc29fa0, which changes only this manual and the open list, was held to the
other 6 cores while the first finished and while a layout job ran beside it.
Both exited 0, ended SIGNOFF OPEN for `signoff/enaclk.toml` and SIGNOFF PASS
for `signoff/vco.toml`, caught every planted fault of CI, and gave the same
figures.

| Rehearsal | Wall time | User CPU |
|---|---|---|
| 2 cores, 8d8c4e7 | 54 min 34 s | 107.5 min |
| 6 cores, bc29fa0 | 20 min 16 s | 111.1 min |

CPU by bench, summed over its runs (s):

| Bench | Runs | 2 cores | 6 cores |
|---|---|---|---|
| model | 3 corners | 2815 | 2955 |
| loop | 3 corners | 1663 | 1661 |
| dcc | 3 corners and 10 mismatch samples | 740 | 758 |
| vco | 3 corners | 325 | 388 |

CI lands well inside two hours on 2 cores, but its CPU is 107 to 111 minutes
against the aim of 100 (listed as ci_time). A search of the model bench for
repeated work found none; a shorter free run before the noise bench's kicks
saved 1.3% of the bench and moved jitter by 1.7%, so it was not kept.

Three planted faults run in CI and each is caught. The layout's fault (a gate
contact left out of the ring's last finger) is caught by LVS in the ring's own
configuration. logic_bench catches the logic's fault. The filter's fault (R1 drawn at half its width) is caught by
`make model-filter`, which measures the filter on the patched copy, runs the
model on the committed typ parameters with that filter, and fails on the
bandwidth rows of the locked limits: bw_max 3.74 MHz against 2. The same patch
and the ring's Rs with its width and length swapped also run with `signoff run
--release`, each rerunning the model bench at every corner. On patched copies
by hand, R1 at half width gave bw_max 3.59 MHz at typ through the whole model
bench, while Rs swapped stopped the ring at band 0's fast end and the model
bench with it, which is no catch (listed). The stand-in's offset
(`loop_standin_offset`) runs with `--release` too, since it reruns the loop
bench at every corner.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per block, and the top `enaclk.spice` |
| `layout/` | the ring's layout script |
| `rtl/` | the control logic, `enaclk_ctrl` |
| `model/` | the loop model and the logic bench around it |
| `benches/` | block benches (plain ngspice decks) and the command benches of sign-off |
| `meas/` | the measurement tool (C++): edges, frequency, phase error, ripple and spur, duty, pulse widths |
| `tests/` | unit tests of the measurements, the model and the benches, the logic's reset test, planted faults (`tests/faults/`), and test inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `doc/` | the logic, model and noise manuals, the design review table, notes on design failures (`doc/failures/`) and plots with their scripts (`doc/plots/`) |
