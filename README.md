# enaclk

enaclk is the sampling-clock PLL of an 8-bit converter on an IHP SG13G2 chip.
It multiplies a 50 MHz reference by N = 10 to 20 (even values) to 500 to
1000 MHz in 100 MHz steps, on 1.2 V sg13_lv devices, over 1.14 to 1.26 V and
-40 to 125 °C. The oscillator is a digitally load-controlled ring: three
current-starved inverters whose inner nodes each carry a 4-bit binary bank of
cap_cmim loads, switched by a band code, with a degenerated PMOS for the
analog control. A frequency-range detector chooses the band at start-up, so
the analog control only has to cover one band. A duty-cycle corrector and a
glitch-free gate feed the converter's track-and-hold.

```
 ref_pad ─►buf─►┌─────┐ up/dn ┌──────┐ vctl ┌──────────────────┐ ck  ┌─────┐ ckc ┌─────────┐ clk_out
                │ pfd ├──────►│ pump ├──┬──►│ vco: ring, banks ├──┬─►│ dcc ├────►│ clkgate ├──┬──► 250 fF
          ┌────►└─────┘       └──▲───┘  │   └────────▲─────────┘  │  └──▲──┘     └──▲───┬──┘  │
          │ fb               freeze  filter,         band[3:0]    │     └── sense ───┼───┼─────┘
          │                          precharge                    │                  │en │closed
          └──────────── divider (TSPC /2, then /5 to /10) ◄───────┘                  │   │
                                 │ fb, slot                                          │   │
                                 └──────────► logic (not built yet) ◄────────────────┴───┘
                bias (beta multiplier, temperature-flattened) feeds pump, vco and dcc
```

## Results

Every figure below comes from the schematic: transistors with junction areas
and estimated wire loads. No block is drawn yet, so no figure comes from an
extracted layout, and the loop model is not built, so no figure comes from the
model. The last column names the run. Rows that are unmet or not built yet are
listed in `signoff/pending` and shown here as such.

| Row | Limit | typ | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 200 | 176 | 259 | met | vco bench at each corner |
| range_high (MHz) | ≥ 1000 | 1610 | 1354 | 2058 | met | as above |
| band_overlap (%) | ≥ 10 | 87.4 | 80.9 | 90.6 | met | as above |
| lock_typical | locked = 1 | 1 | | | met | loop bench, typ |
| lock | locked = 1 | 1 | 0 | 1 | unmet at slow (listed) | loop bench at each corner |
| spur (dBc) | ≤ -35 | -63.6 | -47.3 | -62.2 | met | loop bench at each corner |
| power (mW) | ≤ 15 | 1.74 | | | met | loop bench, typ |
| duty (%) | 48 to 52 | 49.6 to 50.8 | 50.1 to 50.9 | 48.6 to 50.3 | met | dcc bench (ck from a 46, 50 and 54% source at 500 and 1000 MHz) |
| duty_mismatch (%) | 48 to 52 | 48.4 to 51.9 over 10 samples | | | met | dcc bench, 10 mismatch samples at typ |
| gate_pulse (%) | ≥ 40 | 50.25 | 50.33 | 50.06 | met | gate bench (en at 20 phases, rst at 20 phases, three power-up cases) |
| bandwidth, peaking, jitter, lock time, agreement | | | | | not built | the loop model does not exist yet |
| refloss_pulse, refloss_flag | | | | | not built | needs the reference-loss logic |
| logic_bench, logic_reset, slack, violations | | | | | not built | needs the logic and its flow |

The project's own rows, for findings of the design review that no locked row
holds:

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| divider_2ghz, divider_1ghz | = 1 | 1 | 1 | 1 | divider bench, every modulus at 2 GHz and 1 GHz with changes of M |
| pump_match (%) | ≤ 5 | 0.004 | 0.011 | 0.011 | pump bench, sourcing against sinking over the control window |
| pump_leak (nA) | ≤ 40 | 0.010 | 0.087 | 0.021 | pump bench, frozen at the window's ends |

Closed-loop figures at each corner, from the loop bench run by hand at this
revision (`python3 benches/loop.py --corner NAME`, the command that sign-off
runs), on the schematic. The range, lock, spur and power figures in the tables
above come from these runs and from the vco bench runs named below. Every
sign-off run prints them again (`build/signoff/enaclk/spec/loop/`).

| Figure | typ | slow | fast |
|---|---|---|---|
| chosen band | 2 | 0 | 5 |
| preset vctl (V) | 0.3904 | 0.4484 | 0.4023 |
| Kvco at the lock point (MHz/V) | -1356.1 | -1680.0 | -1263.5 |
| phase error at the step (ps) | 999.3 | 999.7 | 1001.2 |
| largest error, last 16 cycles (ps) | 35.8 | 171.7 | 37.8 |
| spread of the error, last 16 cycles (ps) | 1.0 | 20.7 | 9.1 |
| fout, last 16 cycles (MHz) | 999.9954 | 999.9271 | 999.9713 |
| duty at clk_out (%) | 43.9 | 48.7 | 49.1 |
| vctl ripple at 50 MHz (mV) | 0.049 | 0.257 | 0.062 |
| spur (dBc) | -63.6 | -47.3 | -62.2 |
| power (mW) | 1.739 | 1.436 | 2.086 |
| locked | 1 | 0 | 1 |
| CPU of the closed run (s) | 3722 | 3551 | 4157 |

At slow the error was still moving at the end of the run: it went from -304 ps
about 0.6 µs after the step to -157 ps at the end. A single exponential of 3
to 4 µs fits its last 1.5 µs within 0.6 ps rms, where the loop's own slow mode
is about 1 µs, and the cause of the slower drift is not found yet. At typ the
corrector sits at the end of its trim, so clk_out runs at 43.9% (ring_duty in
the open list).

![lock transient at typ](doc/plots/lock_typ.png)

Ring figures with the corrector's load and currents from the bias block (vco
bench at each corner, run by hand at this revision with the command that
sign-off runs, schematic). k is
(1/f)·df/dvctl, s the ratio of a band's frequency at the window's slow end to
its fast end, and r the largest ratio of adjacent bands.

| Figure | typ | slow | fast |
|---|---|---|---|
| band 0 at the fast end (MHz) | 1610 | 1354 | 2058 |
| band 15 at the slow end (MHz) | 200 | 176 | 259 |
| s, largest | 0.44 | 0.52 | 0.40 |
| r, largest | 1.18 | 1.24 | 1.16 |
| k at the fast end (/V) | 1.14 to 1.27 | 1.06 to 1.50 | 1.05 to 1.13 |
| k at the slow end (/V) | 2.19 to 2.27 | 1.83 to 1.92 | 2.34 to 2.41 |

![tuning curves at typ](doc/plots/vco_curves_typ.png)

Block figures from the block benches (schematic, `make bench-NAME CORNER=...`):

| Block | Figure | typ | slow | fast |
|---|---|---|---|---|
| bias | icore (µA) | 50.3 | 46.8 | 54.5 |
| bias | icore at 125 °C over -40 °C | 1.00 | 0.97 | 1.03 |
| bias | own supply current (µA) | 38.7 | 40.3 | 39.6 |
| pump | current (µA) | 3.60 | 3.60 | 3.61 |
| precharge | ready after pre, from vdd (ns) | 80 | 110 | 59 |
| precharge | fast end, settled (V) | 0.250 | 0.238 | 0.263 |
| pfd | up and dn width at zero error (ps) | 326 | 454 | 239 |
| divider | supply at 1 GHz, M = 10 (µA) | 66 | 61 | 71 |
| clkgate | out rise into 250 fF, 20 to 80% (ps) | 49 | 68 | 36 |
| ring | drift at band 8, mid-window, -40 to 125 °C, ideal icore | ±8.2% | ±9.9% | ±6.5% |

The ring's raw duty (39 to 51% at the slow and fast corners) is outside the
plan's 50 ± 4%, its drift over temperature is over the ±8% budget, and its k
doubles across the control window. These are listed in `signoff/pending`.

## Use

The closed loop at the typical corner, printing its figures (about 70 minutes
of CPU on one core):

    make loop

The project's own tests, then the whole sign-off:

    make test

`make vco CORNER=slow` runs the tuning curves at one corner,
`make bench-pfd CORNER=fast` runs one block bench (`benches/NAME.sp`) at one
corner outside sign-off, and `make plots` redraws the plots in `doc/plots/`
from the vco and loop benches' outputs (it needs matplotlib).

The project needs these tools on the machine: ngspice (45), the IHP SG13G2
PDK under `PDK_ROOT`, g++ with C++17, python3 with numpy, and `signoff`, the
sign-off command that runs every bench at the corners of
`signoff/enaclk.limits.toml` and holds each figure to the specification. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failed item is on the open list, `signoff/pending`. `.ci/run` installs
what is missing from the distribution and runs `make test`.

## Closed loop

The `loop` bench (`benches/loop.py`) runs at each corner of the locked limits.
It first runs the band search of the logic on the ring at that corner: from
the most significant bit down, a trial bit stays set if the band still runs at
least (1 + 5/32)·N·f_ref at the control window's fast end (0.25 V), so the
chosen band is the slowest that does. The chosen band's tuning curve is then
measured over the window, and vctl and vint are preset to the point where it
crosses 1000 MHz. A short run with
the PFD cleared gives the phase of fb, and the reference is then started so
that its first compared edge leads fb by 1 ns. The whole transistor loop runs
at N = 20 for 2.5 µs after that edge. Every analog block is
transistors, the logic's static settings enter through kit buffers, the
reference comes from a 1.2 V source with 100 ps edges through 200 Ω into the
IP's input buffer, and clk_out drives 250 fF.

The loop is taken as locked when, over the last 16 reference cycles, the
phase error between ref and fb at the PFD never exceeds 100 ps, varies by at
most 20 ps, and the mean output frequency is within 0.1% of 1000 MHz. The spur
is computed from the amplitude A1 of the 50 MHz component of vctl over the
same cycles and the band's measured gain Kvco at the lock point, as the
narrow-band FM sideband 20·log10(Kvco·A1/(2·f_ref)). Power is the mean supply
current of every block over the same cycles times vdd, with the kit buffers at
the logic boundary on their own supply.

The run lasts 2.5 µs after the step. With Icp = 3.6 µA, R1 = 30 kΩ,
C1 = 40 pF, N = 20 and Kvco near 1.36 GHz/V the loop's equations give an
overdamped loop whose error after a step decays in a fast mode of about 160 ns
and a slow one of about 1 µs. The criterion was first met over the 16 cycles up to 1.0 µs
after the step at typ and 0.82 µs at fast, so 2.5 µs leaves about 1.5 µs of
margin there. At slow it was not met (above).

The closed run takes 3551 to 4157 s of CPU a corner on one core (59 to 69
minutes, table above), over the 30 minutes that the specification allows, so
the two-run substitute is the next step (`loop_two_run` in the open list). The
whole bench, with its band search, curve and probe run, takes about 8 minutes
more.

The loop was closed on behavioural stand-ins first (`benches/dev/`, run through
`benches/loop.py --netlist` with a preset band and vctl) and the blocks were
then swapped for transistors. These runs at typ, with the same 1 ns phase
step, gave (the last row is the loop bench run above):

| Run | Transistor blocks | Run time | First error | Last error | locked | CPU |
|---|---|---|---|---|---|---|
| all behavioural | none (kit buffers only) | 5 µs | 1001 ps | -10.4 ps | 1 | 739 s |
| mixed | bias, pfd, pump, filter, precharge, divider | 2.5 µs | 1000 ps | -46.1 ps | 1 | 2025 s |
| whole | every block | 2.5 µs | 999 ps | -34.8 ps | 1 | 3722 s |

The whole-transistor run showed that the corrector's stages load the ring's
virtual supply (`doc/failures/loop-vring-load.md`), so the tuning curves are
taken with the corrector in place.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per block, and the top `enaclk.spice` |
| `benches/` | block benches (plain ngspice decks) and the sign-off command benches `vco.py` and `loop.py` |
| `meas/` | the measurement tool (C++): edges, frequency, phase error, ripple and spur, duty, pulse widths |
| `tests/` | unit tests of the measurement tool and of the loop bench's lock verdict, and their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | the design review table, notes on design failures (`doc/failures/`) and plots with their scripts (`doc/plots/`) |
