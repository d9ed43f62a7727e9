#!/usr/bin/env python3
"""Closed loop on transistors at one corner, N = 20, from a preset band and vctl with a 1 ns phase error."""
import argparse
import math
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402

N = 20
MOD = N // 2 - 5
FREF = 50e6
TREF = 1 / FREF
MARGIN = 5 / 32
PHASE_STEP = 1e-9
SETTLE = 2.5e-6
WINDOW_CYCLES = 16

# lock criterion over the last reference cycles
LOCK_MAX_ERROR = 100e-12
LOCK_SPREAD = 20e-12
LOCK_FREQ_ERROR = 1e-3


def lock_verdict(errors, freq_hz):
    """Locked when every phase error of the window is within LOCK_MAX_ERROR, their spread within
    LOCK_SPREAD, and fout within LOCK_FREQ_ERROR of N*fref. Returns (locked, max_abs, spread)."""
    if len(errors) < WINDOW_CYCLES - 1:
        raise ValueError(f"{len(errors)} reference edges in the lock window, at least {WINDOW_CYCLES - 1} needed")
    if not all(map(math.isfinite, [*errors, freq_hz])) or freq_hz <= 0:
        raise ValueError("a phase error or the output frequency is not a finite positive number")
    max_abs = max(abs(error) for error in errors)
    spread = max(errors) - min(errors)
    locked = (max_abs <= LOCK_MAX_ERROR and spread <= LOCK_SPREAD
              and abs(freq_hz / (N * FREF) - 1) <= LOCK_FREQ_ERROR)
    return locked, max_abs, spread


def measure(*args):
    result = subprocess.run([str(bench.MEAS), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"loop: meas {' '.join(map(str, args))} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value)
    return figures, result.stdout


def search_band(header, netlist, folder, vdd):
    """The band search of the logic: MSB first, a bit stays set if the band still runs at least
    the margin above N*fref at the window's fast end."""
    import vco
    threshold = (1 + MARGIN) * N * FREF
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        (_, _, freq), = vco.curves(header, netlist, folder / f"search{bit}", [trial], [bench.FAST_END], vdd)
        print(f"search_band{trial:02d}_mhz = {freq / 1e6:.1f}")
        if freq >= threshold:
            code = trial

    # the search never tries band 0; the logic flags a calibration failure there
    if code == 0:
        (_, _, freq), = vco.curves(header, netlist, folder / "search_band0", [0], [bench.FAST_END], vdd)
        print(f"search_band00_mhz = {freq / 1e6:.1f}")
        if freq < threshold:
            sys.exit(f"loop: band 0 runs {freq / 1e6:.0f} MHz at the window's fast end, under the search threshold")
    return code


def lock_point(curve, band, target):
    """vctl where the band's curve crosses the target, and the gain there (Hz/V)."""
    points = sorted((vctl, freq) for b, vctl, freq in curve if b == band)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            vctl = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            return vctl, (f1 - f0) / (v1 - v0)
    sys.exit(f"loop: band {band} does not reach {target / 1e6:.0f} MHz inside the control window")


def deck(header, netlist, vdd, band, vctl, ref_delay, clr_release, stop):
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    mods = [(MOD >> bit) & 1 for bit in (2, 1, 0)]
    level = lambda bit: f"{vdd * bit:g}"
    lines = [
        "enaclk closed loop",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'enaclk.spice'}",
        f".include {bench.STDCELL}",
        f"vdd vdd 0 {vdd:g}",
        f"vddl vddl 0 {vdd:g}",
        f"vref ref_src 0 pulse(0 {vdd:g} {ref_delay:.12e} 100p 100p {TREF / 2 - 100e-12:.12e} {TREF:.12e})",
        "rref ref_src ref_pad 200",
        "cload clk_out 0 250f",
        f"vb3 band3 0 {level(bits[0])}",
        f"vb2 band2 0 {level(bits[1])}",
        f"vb1 band1 0 {level(bits[2])}",
        f"vb0 band0 0 {level(bits[3])}",
        f"vm2 mod2 0 {level(mods[0])}",
        f"vm1 mod1 0 {level(mods[1])}",
        f"vm0 mod0 0 {level(mods[2])}",
        f"vbias_en bias_en 0 {vdd:g}",
        "vpre pre 0 0",
        "vmid mid 0 0",
        "vfreeze freeze 0 0",
        f"vclr clr 0 pwl(0 {vdd:g} {clr_release:.12e} {vdd:g} {clr_release + 100e-12:.12e} 0)",
        f"vrst rst 0 pwl(0 {vdd:g} 5n {vdd:g} 5.1n 0)",
        f"ven en 0 pwl(0 0 10n 0 10.1n {vdd:g})",
        "* the logic drives the corrector's hold as the inverse of en",
        f"vhold hold 0 pwl(0 {vdd:g} 10n {vdd:g} 10.1n 0)",
        "xpll vdd vddl 0 ref_pad clk_out band3 band2 band1 band0 mod2 mod1 mod0",
        "+ bias_en pre mid freeze clr rst en hold ref_l fb_l slot_l ready_l closed_l enaclk",
        f".ic v(xpll.vctl)={vctl:.6f} v(xpll.vint)={vctl:.6f}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save v(xpll.ref) v(xpll.fb) v(xpll.vctl) v(clk_out) i(vdd)",
        f"tran 20p {stop:.12e} 0 20p",
        "wrdata waves.txt v(xpll.ref) v(xpll.fb) v(xpll.vctl) v(clk_out) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / "waves.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.ngspice(folder, "deck.sp", "ngspice.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if not (folder / "waves.txt").exists():
        sys.exit(f"loop: no waveform from {folder}")
    return folder / "waves.txt", cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    parser.add_argument("--netlist", help="cell netlist in place of circuits/ (development)")
    parser.add_argument("--settle", type=float, default=SETTLE, help="run time after the phase step, s")
    parser.add_argument("--preset", nargs=3, type=float, metavar=("BAND", "VCTL", "KVCO"),
                        help="skip the curves (development)")
    args = parser.parse_args()
    header, netlist, folder, vdd = bench.setup(args.corner, args.dir, "loop", args.netlist)

    # band and preset from the ring's curves at this corner
    if args.preset:
        band, vctl, kvco = int(args.preset[0]), args.preset[1], args.preset[2]
    else:
        import vco
        band = search_band(header, netlist, folder, vdd)
        curve = vco.curves(header, netlist, folder / "curve", [band], bench.window(vdd), vdd)
        vctl, kvco = lock_point(curve, band, N * FREF)
    print(f"band = {band}")
    print(f"vctl_preset_v = {vctl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # fb phase with the pump held off
    probe_ref = 20e-9
    waves, _ = simulate(folder / "probe", deck(header, netlist, vdd, band, vctl, probe_ref, 1e-6, 160e-9))
    fb_edges = [float(x) for x in measure("edges", waves, "v(xpll.fb)", "--level", vdd / 2, "--from", 100e-9)[1].split()]
    ref_edges = [float(x) for x in measure("edges", waves, "v(xpll.ref)", "--level", vdd / 2)[1].split()]
    if not fb_edges or not ref_edges:
        sys.exit("loop: no fb or ref edge in the probe run")
    buffer_delay = ref_edges[0] - probe_ref
    target_ref = fb_edges[0] - PHASE_STEP
    ref_delay = (target_ref - buffer_delay) % TREF
    clr_release = target_ref - 4e-9

    # closed loop
    stop = target_ref + args.settle
    waves, cpu = simulate(folder / "closed", deck(header, netlist, vdd, band, vctl, ref_delay, clr_release, stop))
    start = stop - WINDOW_CYCLES * TREF
    first, _ = measure("phase", waves, "v(xpll.ref)", "v(xpll.fb)", "--level", vdd / 2, "--from", target_ref - 1e-9, "--to", target_ref + 2e-9)
    last, listing = measure("phase", waves, "v(xpll.ref)", "v(xpll.fb)", "--level", vdd / 2, "--from", start, "--to", stop, "--list")
    errors = [float(row.split()[1]) for row in listing.splitlines() if "=" not in row and row.strip()]
    freq, _ = measure("freq", waves, "v(clk_out)", "--level", vdd / 2, "--from", start, "--to", stop)
    spur, _ = measure("spur", waves, "v(xpll.vctl)", "--fref", FREF, "--kvco", abs(kvco), "--from", start, "--to", stop)
    supply, _ = measure("mean", waves, "i(vdd)", "--from", start, "--to", stop)
    duty, _ = measure("duty", waves, "v(clk_out)", "--level", vdd / 2, "--from", start, "--to", stop)
    try:
        locked, max_abs, spread = lock_verdict(errors, freq["freq_hz"])
    except ValueError as error:
        sys.exit(f"loop: {error}")

    print(f"phase_first_ps = {first['phase_first_s'] * 1e12:.1f}")
    print(f"phase_last_ps = {last['phase_last_s'] * 1e12:.2f}")
    print(f"phase_max_abs_ps = {max_abs * 1e12:.2f}")
    print(f"phase_spread_ps = {spread * 1e12:.2f}")
    print(f"fout_mhz = {freq['freq_hz'] / 1e6:.4f}")
    print(f"duty_out_pct = {duty['duty_pct']:.2f}")
    print(f"ripple_fund_mv = {spur['ripple_fund_v'] * 1e3:.4f}")
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    print(f"power_mw = {-supply['mean'] * vdd * 1e3:.3f}")
    print(f"loop_cpu_s = {cpu:.0f}")
    print(f"locked = {int(locked)}")


if __name__ == "__main__":
    main()
