#!/usr/bin/env python3
"""Duty of clk_out at 1000 and 500 MHz, with ck from the ring itself through the corrector and the gate."""
import argparse
import os
import resource
import subprocess
import sys
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import vco  # noqa: E402

# Band and preset control for each output, from the band search and curves of the ring with the
# regulated corrector, on the merged extraction. The full runs put them at 1000.7 and 500.5 MHz (typ),
# 500.9 MHz (slow) and 1000.6 and 500.9 MHz (fast). The start nodes at slow and 1000 MHz are those of
# the ring before its restore stage, since the full run there stopped before the corrector's hold
# waited for the gate's open report.
SETTINGS = {
    "typ": {1000: (2, 0.4085), 500: (10, 0.4095)},
    "slow": {1000: (0, 0.4751), 500: (6, 0.4274)},
    "fast": {1000: (5, 0.4004), 500: (15, 0.4625)},
}
FREQ_TOLERANCE = 0.03

# At a crossing the band is the one that the logic's search leaves for each output (MSB first, a bit
# stays while the band runs at least 5/32 above the output at the window's fast end), and the control
# is read off that band's curve, straight between grid points, which errs by well under the frequency check.
SEARCH_MARGIN = 5 / 32
CURVE_POINTS = 5

# Settled corrector and supply nodes, the means over the last 16 periods of the full run, on the same
# netlists as the settings above (`python3 benches/dcc.py --corner NAME --search`, with
# ENACLK_CELLS=build/pex/cells.spice for the extraction). They were taken while the corrector was still
# preset to mid-range while held, and are not taken again since it trims on its own output instead.
START = {
    "typ": {
        1000: {"xdcc.vc": 0.6754, "xdcc.ci": 0.6754, "xdcc.avg": 0.5991,
               "xdcc.vreg": 0.8780, "xdcc.g": 0.6538, "vring": 0.8644},
        500: {"xdcc.vc": 0.6248, "xdcc.ci": 0.6248, "xdcc.avg": 0.5968,
              "xdcc.vreg": 0.8974, "xdcc.g": 0.6801, "vring": 0.8829},
    },
    "slow": {
        1000: {"xdcc.vc": 0.6412, "xdcc.ci": 0.6412, "xdcc.avg": 0.5700,
               "xdcc.vreg": 0.8552, "xdcc.g": 0.5906, "vring": 0.8416},
        500: {"xdcc.vc": 0.7391, "xdcc.ci": 0.7382, "xdcc.avg": 0.5750,
              "xdcc.vreg": 0.8944, "xdcc.g": 0.6159, "vring": 0.8798},
    },
    "fast": {
        1000: {"xdcc.vc": 0.6048, "xdcc.ci": 0.6049, "xdcc.avg": 0.6239,
               "xdcc.vreg": 0.8863, "xdcc.g": 0.7431, "vring": 0.8705},
        500: {"xdcc.vc": 0.6050, "xdcc.ci": 0.6052, "xdcc.avg": 0.6226,
              "xdcc.vreg": 0.8798, "xdcc.g": 0.7702, "vring": 0.8630},
    },
}

# full run from power-up, with the opening's sequence below
SETTLE_PERIODS = {1000: 200, 500: 130}

# Short run from START, with the gate open and the corrector running from the first edge. A mismatch
# sample starts off its own settled point, so its tail sets the length. Mismatch sample 4 at typ (vc
# settles 0.1 V above START at 1000 MHz) read 50.35% after 80 periods, as the former start did after
# 88, and 50.27% after 160. At 500 MHz the same sample moved by 0.197% between the windows after 56
# periods and by 0.035% after 64. The three corners read within 0.04% of the former 88 and 64 periods.
SHORT_PERIODS = {1000: 80, 500: 64}

# Sense stays low until the ring's first edges have passed the corrector, which pulls avg down before
# the loop runs. avg starts above its settled value by a share that makes up for it, fitted on
# 40-period runs at typ with the gate open (ci moved by -22 and +18 mV with 10 and 20% at 1000 MHz,
# by -8 and +30 mV with 15 and 30% at 500 MHz).
SENSE_LEAD = {1000: 0.155, 500: 0.18}

# Flops, latch and idle detectors of an open gate, as levels of vdd. Without them the gate's
# operating point is closed and passes nothing until its synchroniser has seen two ring edges.
GATE_OPEN = {"d1": 1, "d2": 0, "d3": 1, "e1": 0, "e3": 0, "q2": 1, "g1": 1, "g2": 0, "g3": 1, "xh": 0, "xl": 0}

# Opening of the gate from power-up, with en and hold as the logic drives them. Both leave
# the logic through 500 ohm with 60 ps edges. hold falls on the third fb edge after en, once the gate's
# open report has passed the logic's two flops, and fb runs at fref in lock.
OPEN_AT = 200e-9
HOLD_LAG = 3 / 50e6
EDGE = 60e-12
LOGIC_OHMS = 500
OPEN_PERIODS = {1000: 100, 500: 60}
# A high pulse is judged where it crosses 10% and 50% of the supply, a low pulse where it crosses 50%
# and 90%, so that a runt that never reaches half the supply is counted and a whole pulse is judged at
# half the supply.
PULSE_LEVELS = {0.1: ("min_pulse_pct",), 0.5: ("min_pulse_pct", "min_low_pct"), 0.9: ("min_low_pct",)}

WINDOW_PERIODS = 16
STEPS_PER_PERIOD = 50
SETTLED_PCT = 0.2


class BenchError(Exception):
    pass


def controls(vdd, period, start):
    """Sources for rst, en and hold: the power-up sequence and the opening, or an open gate from START."""
    if start is None:
        return [
            f"vrst rst 0 pwl(0 {vdd:g} 5n {vdd:g} 5.1n 0)",
            *[f"v{name} {name}_s 0 pwl(0 {low:g} {a:g} {low:g} {a + EDGE:g} {high:g})\nr{name} {name}_s {name} {LOGIC_OHMS:g}"
              for name, a, low, high in (("en", OPEN_AT, 0, vdd), ("hold", OPEN_AT + HOLD_LAG, vdd, 0))],
        ]
    return ["vrst rst 0 0", f"ven en 0 {vdd:g}", "vhold hold 0 0"]


def initial(vdd, vctl, period, start):
    nodes = {"xvco.n1": 0.0, "vctl": vctl, "vint": vctl}
    if start is not None:
        nodes.update({node: value * (1 + SENSE_LEAD[round(1e-6 / period)]) if node == "xdcc.avg" else value for node, value in start.items()})
        nodes.update({f"xclkgate.{node}": vdd * level for node, level in GATE_OPEN.items()})
    return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in nodes.items())


def deck(header, netlist, vdd, band, vctl, period, stop, start=None):
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    step = period / STEPS_PER_PERIOD
    lines = [
        f"dcc duty, band {band}, vctl {vctl:.3f} V",
        f".include {header}",
        f".include {netlist}",
        f".include {bench.STDCELL}",
        f"vdd vdd 0 {vdd:g}",
        f"vddl vddl 0 {vdd:g}",
        "",
        "* logic levels and edges through kit buffers, as at the top",
        f"vbias_en bias_en 0 {vdd:g}",
        "xlen_bias en_bias bias_en vddl 0 sg13g2_buf_2",
        *[f"vb{bit} band{bit} 0 {vdd * level:g}\nxlb{bit} b{bit} band{bit} vddl 0 sg13g2_buf_2\ncw_b{bit} b{bit} 0 20f"
          for bit, level in zip((3, 2, 1, 0), bits)],
        *controls(vdd, period, start),
        "xlrst rst_a rst vddl 0 sg13g2_buf_2",
        "xlen en_a en vddl 0 sg13g2_buf_2",
        "xlhold hold_a hold vddl 0 sg13g2_buf_2",
        "",
        "* bias, with the pump's bias input as the load on ipump",
        "xbias vdd 0 en_bias ipump icore idcc bias",
        bench.PUMP_BIAS_LOAD,
        "",
        "* the control sits on the loop filter, preset as in the loop bench, with the pump absent",
        "xfilter vctl vint 0 filter",
        "",
        "xvco vdd 0 vctl b3 b2 b1 b0 icore ck vring vco",
        "xdcc vdd 0 ck clk_out hold_a rst_a vring b3 b2 b1 b0 idcc ckc dcc",
        "xclkgate vdd 0 ckc en_a rst_a clk_out closed clkgate",
        "",
        "* the divider's input inverter and route on ck, the converter pin on clk_out",
        "xmdn ckd ck 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u",
        "xmdp ckd ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "cw_ckd ckd 0 5f",
        "cload clk_out 0 250f",
        "",
        "* route loads as at the top",
        "cw_ck ck 0 12f",
        "cw_vring vring 0 12f",
        "cw_ckc ckc 0 4f",
        "cw_sense clk_out 0 20f",
        "cw_vctl vctl 0 16f",
        "cw_vint vint 0 4f",
        "cw_ipump ipump 0 20f",
        "cw_icore icore 0 20f",
        "cw_idcc idcc 0 20f",
        "",
        "* one ring node starts low so that the ring starts",
        initial(vdd, vctl, period, start),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *(["* the logic's edges cut the time step to attoseconds, below the ten digits that wrdata prints", "set numdgt=15"] if start is None else []),
        "option method=trap",
        f"save {' '.join(f'v({name})' for name in SAVED)}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata waves.txt {' '.join(f'v({name})' for name in SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SAVED = ["ck", "clk_out", "xdcc.vc", "xdcc.ci", "xdcc.avg", "xdcc.vreg", "xdcc.g", "vring"]


def measure(*args):
    result = subprocess.run([str(bench.MEAS), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"meas {' '.join(map(str, args))} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if value:
            figures[name.strip()] = float(value)
    return figures


def ring_frequency(waves, vdd, target_mhz, stop):
    """The ring's frequency over the last two windows, which must be within FREQ_TOLERANCE of the target."""
    period = 1e-6 / target_mhz
    if not pathlib.Path(waves).exists():
        raise BenchError(f"ngspice wrote no {waves}")
    freq = measure("freq", waves, "v(ck)", "--level", vdd / 2, "--from", stop - 2 * WINDOW_PERIODS * period, "--to", stop)["freq_hz"]
    if abs(freq / (target_mhz * 1e6) - 1) > FREQ_TOLERANCE:
        raise BenchError(f"{target_mhz} MHz: ring at {freq / 1e6:.1f} MHz, more than {FREQ_TOLERANCE:.0%} from the target")
    return freq


def judge(waves, vdd, target_mhz, stop):
    """Frequency, raw and corrected duty and vc over the last window, after the settled and frequency checks."""
    # the ring's own period sets the windows, so a missed preset cannot shift them
    freq = ring_frequency(waves, vdd, target_mhz, stop)
    window = WINDOW_PERIODS / freq
    last = measure("duty", waves, "v(clk_out)", "--level", vdd / 2, "--from", stop - window, "--to", stop)["duty_pct"]
    before = measure("duty", waves, "v(clk_out)", "--level", vdd / 2, "--from", stop - 2 * window, "--to", stop - window)["duty_pct"]
    raw = measure("duty", waves, "v(ck)", "--level", vdd / 2, "--from", stop - window, "--to", stop)["duty_pct"]
    if abs(last - before) > SETTLED_PCT:
        raise BenchError(f"{target_mhz} MHz: duty moved from {before:.2f}% to {last:.2f}% over the last two windows, not settled")
    settled = {name: measure("mean", waves, f"v({name})", "--from", stop - window, "--to", stop)["mean"] for name in SAVED[2:]}
    return freq, raw, last, settled


def search(fast, target_hz):
    """The logic's band search on {band: frequency at the window's fast end}."""
    threshold = (1 + SEARCH_MARGIN) * target_hz
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if trial not in fast:
            raise BenchError(f"band {trial} was not measured at the window's fast end")
        if fast[trial] >= threshold:
            code = trial
    if code == 0 and fast.get(0, 0.0) < threshold:
        raise BenchError(f"band 0 runs {fast.get(0, 0.0) / 1e6:.0f} MHz at the window's fast end, "
                         f"under the search threshold for {target_hz / 1e6:.0f} MHz")
    return code


def crossing_point(curve, target_hz):
    """vctl where a curve of (vctl, freq) crosses target_hz, straight between the points either side."""
    points = sorted(curve)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 != f1 and (f0 - target_hz) * (f1 - target_hz) <= 0:
            return v0 + (v1 - v0) * (f0 - target_hz) / (f0 - f1)
    if not points:
        raise BenchError("no curve to read the control from")
    raise BenchError(f"the curve runs {min(f for _, f in points) / 1e6:.0f} to {max(f for _, f in points) / 1e6:.0f} MHz "
                     f"inside the control window, so it never crosses {target_hz / 1e6:.0f} MHz")


def crossing_settings(header, netlist, folder, vdd):
    """{target_mhz: (band, vctl)} from the ring's curves at this corner: every band at the window's fast
    end for the search, then the chosen bands across the window."""
    low, high = vco.window(vdd)
    fast = {band: freq for band, _, freq in vco.curves(header, netlist, folder / "search", vco.BANDS, [low], vdd)}
    bands = {target_mhz: search(fast, target_mhz * 1e6) for target_mhz in SETTLE_PERIODS}

    def guess(band, vctl):
        return fast[band] * (1 - (1 - vco.SLOW_SHARE_GUESS) * vco.window_share(vctl, low, high))

    grid = vco.window_points(vdd, CURVE_POINTS)
    table = vco.curves(header, netlist, folder / "bands", sorted(set(bands.values())), grid[1:], vdd, guess=guess)
    settings = {}
    for target_mhz, band in bands.items():
        curve = [(low, fast[band])] + [(vctl, freq) for b, vctl, freq in table if b == band]
        try:
            vctl = crossing_point(curve, target_mhz * 1e6)
        except BenchError as error:
            raise BenchError(f"{target_mhz} MHz: band {band}: {error}") from error
        settings[target_mhz] = (band, round(vctl, 4))
    return settings, fast


def run_case(header, netlist, folder, vdd, target_mhz, band, vctl, start):
    period = 1e-6 / target_mhz
    stop = OPEN_AT + SETTLE_PERIODS[target_mhz] * period if start is None else SHORT_PERIODS[target_mhz] * period
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(header, netlist, vdd, band, vctl, period, stop, start))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    bench.ngspice(folder, "deck.sp", "ngspice.log")
    return judge(waves, vdd, target_mhz, stop)


def judge_opening(waves, vdd, target_mhz, opened, stop):
    """Shortest high or low pulse at clk_out from the gate's opening on, as a share of the period, and the
    pulses counted at half the supply."""
    period = 1e-6 / target_mhz
    ring_frequency(waves, vdd, target_mhz, stop)
    shortest, count = float("inf"), 0
    for share, kinds in PULSE_LEVELS.items():
        figures = measure("pulses", waves, "v(clk_out)", "--level", share * vdd, "--period", period, "--from", opened, "--to", stop)
        if "min_low_pct" not in figures:
            raise BenchError(f"{target_mhz} MHz: no whole low pulse at clk_out after the opening, at {share:.0%} of the supply")
        shortest = min([shortest] + [figures[kind] for kind in kinds])
        if share == 0.5:
            count = int(figures["pulses"])
    return shortest, count


def run_opening(header, netlist, folder, vdd, target_mhz, band, vctl):
    period = 1e-6 / target_mhz
    stop = OPEN_AT + OPEN_PERIODS[target_mhz] * period
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(header, netlist, vdd, band, vctl, period, stop))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    bench.ngspice(folder, "deck.sp", "ngspice.log")
    return judge_opening(waves, vdd, target_mhz, OPEN_AT, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    parser.add_argument("--full", action="store_true", help="run from power-up through the opening and print the settled nodes")
    parser.add_argument("--opening", action="store_true",
                        help="open the gate from power-up and judge every pulse at clk_out, in place of the duty runs")
    parser.add_argument("--search", action="store_true",
                        help="choose band and control from the ring's curves, as at a crossing, and run in full")
    args = parser.parse_args()
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "dcc")
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if corner in SETTINGS and not args.search:
        settings, full = SETTINGS[corner], args.full
    elif os.environ.get("SIGNOFF_HEADER") and not args.search:
        sys.exit(f"dcc: no band and control chosen for corner {corner}")
    else:
        # a crossing has no settled nodes to start from, so it runs from power-up
        try:
            settings, fast = crossing_settings(header, netlist, folder / "curves", vdd)
        except (BenchError, vco.BenchError) as error:
            sys.exit(f"dcc: {error}")
        full = True
        for target_mhz, (band, vctl) in settings.items():
            print(f"search_band_{target_mhz} = {band}")
            print(f"search_fast_mhz_{target_mhz} = {fast[band] / 1e6:.1f}")
            print(f"vctl_v_{target_mhz} = {vctl:.4f}")

    failed = []
    if args.opening:
        for target_mhz, (band, vctl) in settings.items():
            try:
                shortest, count = run_opening(header, netlist, folder / f"open{target_mhz}", vdd, target_mhz, band, vctl)
            except BenchError as error:
                print(f"dcc: {error}", file=sys.stderr)
                failed.append(f"{target_mhz} MHz")
                continue
            print(f"open_pulses_{target_mhz} = {count}")
            print(f"open_pulse_pct_{target_mhz} = {shortest:.2f}")
            print(f"open_pulse_pct = {shortest:.2f}")
    else:
        for target_mhz, (band, vctl) in settings.items():
            start = None if full else START[corner][target_mhz]
            try:
                freq, raw, duty, settled = run_case(header, netlist, folder / f"f{target_mhz}", vdd, target_mhz, band, vctl, start)
            except BenchError as error:
                if corner in SETTINGS and not args.search:
                    sys.exit(f"dcc: {error}")
                # a crossing goes on to its other output, so that a failure at both is seen
                print(f"dcc: {error}", file=sys.stderr)
                failed.append(f"{target_mhz} MHz")
                continue
            print(f"band_{target_mhz} = {band}")
            print(f"freq_mhz_{target_mhz} = {freq / 1e6:.1f}")
            print(f"raw_pct_{target_mhz} = {raw:.2f}")
            print(f"vc_v_{target_mhz} = {settled['xdcc.vc']:.3f}")
            print(f"duty_pct = {duty:.2f}")
            if full:
                for name, value in settled.items():
                    print(f"settled_{name.replace('xdcc.', '')}_v_{target_mhz} = {value:.4f}")

    print(f"dcc_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f}")
    if failed:
        sys.exit(f"dcc: failed at {' and '.join(failed)}")


if __name__ == "__main__":
    main()
