# Loop model

The loop model (`model/`, built by `make model` into `build/bin/enaclk_model`) gives the figures of the specification that are judged on the model: bandwidth, peaking, jitter, lock time and holdover. It has two parts. A linear continuous-time analysis of the locked loop gives bandwidth, peaking and jitter at every lock point that the band search can leave, at the corner's own temperature and for a part calibrated at the other end of the temperature range. An event-driven simulation of the ring, divider, PFD, pump, filter, pre-charge and clock gate around the Verilated `enaclk_ctrl` gives the cold start and the phase-step response. Every figure is a model figure and depends only on the parameter file of one corner.

## Parameter file

One record a line, `#` starts a comment, and every value is in SI units. A record name that the reader does not know, a field that is not a finite number, a scalar given twice and a missing record are errors.

| Record | Fields | Meaning |
|---|---|---|
| corner | NAME | corner name |
| vdd, temp, fref | value | supply (V), temperature (°C), reference frequency (Hz) |
| window | FAST SLOW | control window (V) |
| curve | BAND VCTL FREQ | ring frequency (Hz) of BAND (0 to 15) at VCTL |
| pump | VCTL ISOURCE ISINK | pump current magnitudes (A) with the pump driven |
| leak | VCTL CURRENT | net current into vctl (A) with the pump frozen |
| pfd_reset | S | up and dn width at zero phase error |
| divider_delay | M S | ck edge to fb edge at modulus M (5 to 10), one record for each; an older file may give a single S for every modulus |
| r1, c1, c2 | value | filter (Ω, F); c2 is every capacitance on vctl, the filter's own C2 with the loads of the pump, the ring's control device, the pre-charge and the route |
| precharge_fast, precharge_mid | V | levels that pre and mid drive vctl and vint to |
| precharge_tau | S | time constant of vctl and vint towards those levels |
| noise | SOURCE KIND FREQ PSD | one-sided density of one source (below) |
| noise_ring | FREQ | ring frequency (Hz) at the point where the freq sources were taken, needed when one is given |
| ring_lag | S | time constant of the first-order lag of the ring's frequency behind vctl, 0 when absent |
| pump_tail | SHARE S | share of the pump's current that reaches vctl through a first-order tail of time constant S, 0 when absent |
| point | BAND VCTL | the lock point where the ring_lag, pump_tail, noise_ring and noise records that follow were measured |
| cross | TEMP BAND FREQ | frequency of BAND at the window's fast end measured at temperature TEMP (°C), at the corner's process and supply |

Every band needs at least 2 points that span the window, and its frequency must fall as vctl rises. A band that the search can leave at some N needs at least 5, because its lock point and Kvco follow the curve's bend, and the model refuses to judge a lock point on fewer. The pump and leak tables must span the window too. Between points the ring curve is a monotone cubic (Fritsch and Carlson), so Kvco is continuous, and outside them it continues along the end tangents. The pump and leak tables are interpolated linearly and held at their end values.

Noise densities are interpolated and extended as straight lines on log-log axes.

ring_lag and pump_tail are optional, so that files written before them are still read. The records ring_lag, pump_tail, noise_ring and noise belong to the site opened by the latest point line, and each may be given once a site. Records before the first point line form a site with no place. At each lock point the model takes each of ring_lag, pump_tail and the noise from a site at that very band and vctl, else blends it linearly in vctl between the nearest sites below and above that hold it, and holds it at the nearest beyond the outermost. The records follow the ring's current and the pump's bias, which vctl sets for every band alike, so a site on another band serves. A ring's frequency noise is blended relative to the square of its noise_ring. Sites whose noise is blended must hold the same sources. A site with no place serves only where no placed site has that record. The event simulation takes the first placed site's records, and `step` those of the site nearest its own band and vctl. A point line with no record after it is an error.

The model bench measures the lag and tail at the lock points that decide bw_max, bw_min, peaking and jitter, and the noise at those of bw_max, bw_min and jitter, so that every other lock point lies between measured ends. A record measured on any band within 5 mV of a deciding point's vctl serves that point. It finds those points by the model's `points` command on the records measured so far, starting with none and taking the lowest bandwidth's point for the jitter until noise is known, and measures again wherever a deciding point lacks its own records, for at most three passes. A lock point that decides two rows is measured once. The loop bench writes one parameter file for each modulus that it runs, each with one site with no place from that modulus' own lock point, and the divider's delay measured at that modulus. The ring, with the loads of the vco bench, has vctl stepped up by 5 mV and back, and lines are fitted to the ck edges over 28 ns before each step and from 30 ns after it. The lag is the time at which the two phase lines cross less the time of the step, that is the phase that the ring loses against an instant change of frequency divided by that change, and ring_lag is the mean over both steps, which must agree within 20% of it. The pump, with the pre-charge and the filter as in the model bench but without the ring, drives a held vctl from kit buffers, first with up leading dn by 1 ns and then with dn leading up, each pulse ending after the PFD's reset width. The charge after a pulse is counted from 0.2 ns after up and dn fall, when the switches' edges are over, and its mean delay after that time is the tail's time constant. The two halves' delays must agree within 25% and their shares within 25% or 0.01, and the record takes their means. Because a first-order tail already delivers part of its charge during a pulse of width w, SHARE is the share measured after the pulse multiplied by w / (S·(1 − exp(−w/S))).

| Kind | Unit | Source |
|---|---|---|
| timing | s²/Hz | edge time at the PFD input (reference buffer, divider) |
| current | A²/Hz | current into vctl (pump) |
| series | V²/Hz | in series with R1 |
| freq | Hz²/Hz | free-running output frequency of the ring (ring devices, Rs, bias, mirrors) |

## Linear loop

With Icp the mean of the source and sink currents and Kvco the slope of the band's curve at the lock point (in Hz/V, taken by magnitude since the pump's sign matches the ring's), the open-loop gain is

    L(s) = Icp · P(s) · |Kvco| · V(s) · Z(s) / (s · N)
    Z(s) = (1 + s·R1·C1) / (s·(C1 + C2)·(1 + s·R1·Cs)),   Cs = C1·C2 / (C1 + C2)
    P(s) = 1 − a + a / (1 + s·τp),   V(s) = 1 / (1 + s·τr),   D(s) = exp(−s·td)

with a and τp the pump_tail record, τr the ring_lag record and td the divider_delay of modulus N/2, and L(s) carries the factor D(s). The delay sits in the feedback path alone, so the transfer from the reference to the output is T = (L / D) / (1 + L), whose magnitude equals that of L / (1 + L). A delay td takes 360·fc·td degrees of phase margin at the crossover fc (1.24 ns at 1 MHz is 0.45°). The bandwidth is the lowest frequency at which |T| falls to 1/√2, and the peaking is the largest |T| in dB (0 dB when |T| never exceeds 1).

The lock points are found as the band search finds them, with the default margin m = 5 counts of 32. For each even N from 10 to 20 the chosen band is the slowest whose frequency at the window's fast end is at least (32 + m)/32 · N · fref. Because the count over a window can be one higher or one lower than 32·f/(N·fref), the next slower band is also taken when its count is within one of the threshold, and the next faster band when the chosen band's count is. The lock point of each band is where its curve crosses N · fref inside the window. A band that the search can leave but whose curve does not cross N · fref inside the window is reported as unreachable and makes `figures` exit with status 4.

A part calibrated at one end of the temperature range runs at the other, where its ring has moved. The cross records hold the frequency at the window's fast end, measured at the other temperature end, of every band that a search visits there. For each temperature in them and each N, the logic's search runs on those frequencies: from the most significant bit down, a trial bit stays set when its count reaches 32 + m, and a final code of 0 must pass once more. It runs with m − 1, m and m + 1 for one count either way. Each band it leaves is taken on the corner's own curve, where the curve crosses N · fref. A search that leaves no band and a band whose own curve does not cross N · fref inside the window are both lost locks, each printed as a `# lost lock` line and counted in cross_lock_lost, which is printed whenever the file has cross records. A search that visits a band with no cross record is an input error. bandwidth, peaking, jitter and holdover are judged over the union of these lock points and the corner's own, each band and N once, and each worst names the search that first left it. cross_lock_points counts the lock points that the searches at the other temperatures leave, whether or not the corner's own search leaves them too. Lock time is taken on the corner's own search only, since the part calibrated at the other end acquired its lock there.

Each noise source reaches the output time through its own transfer, with s = j2πf and fout = N · fref:

| Kind | Output time density |
|---|---|
| timing | \|T\|² · S |
| current | \|Kvco · V · Z / (s · fout · (1 + L))\|² · S |
| series | \|Kvco · V · H_R / (s · fout · (1 + L))\|² · S, with H_R = (C1 / (C1 + C2)) / (1 + s·R1·Cs) |
| freq | \|1 / (s · fout · (1 + L))\|² · S · (fout / f_noise)² |

The pump's noise is a current into vctl, so it does not pass through the tail P. The ring's frequency noise follows its current, whose relative noise does not change much between lock points, so a freq source taken at f_noise (the noise_ring record) is scaled by (fout / f_noise)² at every other lock point. The rms jitter of a source is the square root of its density integrated from 10 kHz to 25 MHz, and jitter_ps is the root-sum-square of the sources. The shares and the total are taken at the lock point with the largest total, each lock point with the noise of its nearest site. With `--noise-csv FILE`, the single-sideband phase noise L(f) = (2π·fout)² · S / 2 of each source and their sum are written in dBc/Hz at that point. These are estimates from simulated sensitivities and device noise, never a measured jitter.

## Event simulation

The simulation advances from event to event. Between events the inputs of the analog parts are constant, vctl and vint are solved exactly, and the ring's phase is the integral of f(band, vctl(t)) by Simpson's rule on panels of 0.25 ns. A segment lasts at most 1 ns while the pump is driven and 10 ns otherwise, so that the pump and leak tables follow vctl.

| Event | Effect |
|---|---|
| ref rising | PFD sets up (unless clr), logic clocked |
| ref falling | logic clocked |
| ring phase reaches the divider's count | fb edge queued the divider_delay of the modulus later |
| fb rising | PFD sets dn (unless clr), logic clocked, the next count of 2M loaded |
| fb falling | logic clocked |
| up and dn both set, plus pfd_reset | both cleared |
| en changes | the gate's latched enable follows two ck periods later, closed = not latched |

The filter holds C2 on vctl, R1 from vctl to vint and C1 on vint. With a constant current I into vctl, the charge Q = C1·vint + C2·vctl rises as I·t, and the difference d = vctl − vint moves towards I·R1·C1/(C1 + C2) with the time constant R1·Cs. The current is the leak alone while freeze is asserted or bias_en is low. Otherwise dn adds the source current and up subtracts the sink current, so a ref edge that leads fb lowers vctl and speeds the ring. While pre or mid is asserted (mid has priority), vctl and vint both relax to the level with precharge_tau and the pump has no effect. vctl and vint are held between 0 and vdd.

With a ring lag or a pump tail the state holds two more values: the level v that the ring's frequency follows, with τr·dv/dt = vctl − v, and the pump's delayed current x, with τp·dx/dt = i − x for the pump current i. The current into vctl is then the leak, (1 − a)·i and a·x, so a pulse's whole charge still arrives. Between events this is a linear system with constant inputs, and it is advanced exactly by its matrix exponential (scaling and squaring of a Taylor series). The ring's phase is the integral of f(band, v). Without either record, v is vctl and the closed form above is used.

ready is asserted while vctl is within 50 mV of precharge_fast. slot is high within two ck cycles of an fb rising edge, counted on the ring's phase one divider delay earlier. div_rst stops the divider with fb low, and the count restarts when it is released. The ring runs while bias_en is high. fb falls after 2·⌈M/2⌉ ck cycles of each count of 2M.

### Cold start and lock time

The cold start begins with vctl and vint at vdd and the bias settled. rst_n is held low over four reference cycles and released at t = 0, and the reference runs at fref from there. For N other than 20 the modulus register is written with M = N/2 at the first ref edge after div_rst falls, and the write is checked by reading the register back. The lock time is the time at which en rises. The divider's phase when the logic releases the pump (clr falls with pre, mid and freeze) depends on the bands that the search tried, so each N is run four times, with the divider restarted at the release so that its next fb rise comes 0, 1/4, 1/2 and 3/4 of its count later, and the slowest is kept. lock_time_us is the largest over N = 10 to 20, and each N's time, band, final vctl and divider phase are printed as `# lock_time N = ...` lines. Each N's cold start takes the records of the site nearest its own lock point. If cal_fail is set or en has not risen within 5000 reference cycles (100 µs at 50 MHz), the figure is the time reached, `lock_failed = 1` is printed and the command exits with status 4.

### Phase step

`step` starts in lock at vctl = vint = V on band B at N, with the logic bypassed (pump live, PFD live, no pre-charge). The divider is aligned so that the ring, left alone, would put its next fb edge S after the first ref edge. Errors are printed for K reference cycles as `cycle k error_s E`, with E the k-th fb rising edge minus the k-th ref rising edge. The correction factor g is the least-squares slope of e[k+1] − e[k] = −g·e[k] + c over the printed cycles.

Three options take the terms that the loop bench fits to a transistor run. `--gain G` multiplies the pump's source and sink currents, and with them the loop gain, by G (default 1). `--charge Q` adds a constant current Q·fref into vctl, a charge Q every reference cycle (C, default 0), which the loop settles against with a static phase error of Q/(G·Icp). `--offset X` runs the ring at (1 + X) times its curve (default 0), which the loop's integral path removes. G must be positive and X within ±1.

### Holdover

hold_drift_pct is the largest magnitude, over the lock points, of the frequency change after 20 µs with the pump frozen and the leak table's current integrated on the filter (through R1), the leak taken afresh every 100 ns. It is the model's drift of the frozen filter from the freeze on. The step that the pump puts on vctl before the loss flag freezes it is not included, since the model does not run the reference's loss through the logic.

## Commands

    build/bin/enaclk_model figures PARAMS [--noise-csv FILE]
    build/bin/enaclk_model points PARAMS
    build/bin/enaclk_model step PARAMS --band B --n N --vctl V --step S --cycles K [--gain G] [--charge Q] [--offset X]

`points` prints one line for each judged lock point, `point ORIGIN N BAND VCTL KVCO BW PEAKING JITTER`, with ORIGIN `own` or the temperature of the search, the bandwidth in Hz, the peaking in dB and the rms jitter in s (nan without noise records), and a `# lost lock` line for each lost lock.

| Status | Meaning |
|---|---|
| 0 | every figure made |
| 2 | the parameter file or the command line cannot be used, including a file with no noise record |
| 3 | a figure cannot be made (no lock point at all, fewer fb edges than reference cycles in `step`) |
| 4 | figures printed, but a cold start failed or a lock point is unreachable |

`make model-test` builds and runs the model's tests (`tests/model_test.cpp`, inputs `tests/cases/model_*.txt`), and `make unit` runs them too.

## Limits of the model

The ring follows vctl through one first-order lag, which stands for the delay of its control path (the tuned mirror and vring), and has no dependence on the supply or temperature during a run. The lag, the pump's tail and the noise are measured at the lock points that decide the rows and blended in vctl elsewhere, which leaves out any change with the band. The corrector, the gate's output path and the bias's own settling are not modelled, and the gate's reset is taken to close it at once when ck has stopped. The pump current is held over each segment, a share of it is delayed through one first-order tail, and it has no charge sharing, clock feedthrough or dependence on the phase error beyond the up and dn widths. The PFD has a fixed reset width and no dead zone. The divider delay is fixed for each modulus and slot carries the same delay as fb. The logic's synchronisers never go metastable, so a count that sits between two values resolves the same way in every run with the same parameters. Noise enters the linear analysis only, and the event simulation is noiseless. Reference loss is not simulated through the logic, and holdover is computed on the filter alone.
