# Logic

## Control logic

The control logic (`rtl/enaclk_ctrl.sv`, module `enaclk_ctrl`) sequences the bias, the pre-charge and the band search, detects lock and the loss of the reference, and opens the clock gate. It runs on two clocks. The sequencer, the registers and the lock detector run on ref_clk (the reference after the input buffer). The fb edge counter, the reference-loss detector and the gate enable run on fb_clk (the divider output). Every flop has an asynchronous reset from rst_n, released through a two-flop synchroniser in its own domain.

### Sequence

After reset release the sequencer waits for the gate to report closed, freezes the pump and clears the PFD, and pre-charges vctl and vint to the fast end of the control window. Once ready is seen (or after the ready timeout) it runs the band search with pre still asserted. It then asserts mid for 4 cycles, releases pre, mid, freeze and clr at one ref edge and waits for lock. On lock it raises en.

| State | pre | mid | freeze, clr | en | Leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | the enable bit is set, to BIAS with bias_en high |
| BIAS | 0 | 0 | 1 | 0 | BIAS_SETTLE cycles have passed, to PRECHARGE |
| CLOSE | held | held | held | 0 | en is seen low in the ref domain, 4 cycles pass, then closed is seen, to FREEZE |
| FREEZE | held | held | 1 | 0 | after one cycle, to OFF (bias_en falls) if the enable bit is clear, to FAIL after a failed retry, otherwise to PRECHARGE |
| PRECHARGE | 1 | 0 | 1 | 0 | ready is seen or 64 cycles pass, to SETTLE (or to PRESET with the forced band) |
| SETTLE, COUNT, CHECK | 1 | 0 | 1 | 0 | one search window a trial band, then the next bit or PRESET |
| PRESET | 1 | 1 | 1 | 0 | 4 cycles, to ACQUIRE with pre, mid, freeze and clr released together |
| ACQUIRE | 0 | 0 | 0 | 0 | lock, to RUN, or 1024 cycles without lock, a failed attempt |
| RUN | 0 | 0 | 0 | 1 | lock falls, to RELOCK |
| RELOCK | 0 | 0 | 0 | 0 | lock returns, to RUN, or 1024 cycles without it, a new calibration |
| FAIL | 0 | 0 | 1 | 0 | a register change or a cleared enable bit |

The modulus is applied on entry to PRECHARGE, which every path reaches only through CLOSE or from BIAS with the gate already closed. A failed attempt is a confirming window below the threshold or no lock within 1024 cycles of release. The first failed attempt starts the calibration again through CLOSE, and the second goes to FAIL and sets cal_fail. A new calibration after a register change or a lock timeout in RELOCK starts with a fresh retry.

If ready is not seen within 64 cycles the search runs anyway, because pre is still driving vctl to the fast end. A ready detector that never rises is reported in the status register.

### Change rule

band, pre, mid, mod and bias_en change only after the gate has been seen closed. Any change request drops the internal en request and enters CLOSE, which waits until the gate enable from the fb domain is seen low, lets 4 ref cycles pass so that the gate's own synchroniser has acted, and then waits for closed through a two-flop synchroniser. Clearing the enable bit follows the same path, and bias_en falls one cycle after the pump is frozen.

Reset clears en at once, together with freeze, clr and the sequencer. band, mod, pre and mid have their own asynchronous reset, which is active only while rst_n's synchronised copy is low and closed is high. A reset while the gate is open therefore leaves them unchanged until the gate's latch closes, and then sets band 8, mod 5 (M = 10), pre high and mid low. closed comes from the gate's latch and cannot fall while en is low, so this reset does not bounce. A simulation that starts in reset with closed high sees no unknown output.

bias_en is set by reset and stays high after it, so the bias starts with the supply. rst_n must therefore be held until the bias has settled after the supply ramp, and no BIAS_SETTLE wait follows a reset. BIAS_SETTLE is used only when the enable bit is set again after the bias was turned off.

hold is high whenever en is low, so it rises with en, a reset's clearing of en included. It falls on the third fb edge after en rises, once closed, synchronised into the fb domain through two flops, has been seen low with en high. The corrector therefore trims on its own output while the gate is closed and on the converter's pin only while the gate passes the clock. While div_rst is high the corrector is preset to mid-range with its integrator off.

### Band search

The search starts from band 8 and sets each bit from the MSB down. For every trial the band is applied, 2 ref cycles pass for the ring to settle, and the fb edges over the next 32 ref cycles are counted. A bit stays set if the count is at least 32 + margin, otherwise it is cleared. After the LSB one more window on the final code confirms it. The confirming window accepts a count one below the threshold, because a count can differ by one between two windows on the same band and the final code has already passed a window of its own. Band 0 is the exception, since a final code of 0 means that every trial failed, so its confirming window needs the full threshold. The code found is therefore the slowest band whose fb still runs margin counts above the reference at the window's fast end.

The fb edges are counted by a free-running 9-bit counter in the fb domain, passed to the ref domain in Gray code through two flops and sampled at the start and the end of the window. The Gray value arrives two ref cycles late, so the settle wait is 4 cycles in all. The counter stops while ref_lost is high. A window during which ref_lost was seen, or in the two cycles after it, is thrown away and repeated, and a window only starts while ref_lost is low.

### Lock and reference loss

slot is sampled at every ref rising edge through two flops. lock rises after 32 consecutive hits and falls after 4 consecutive misses. The detector runs only after the release and is cleared while ref_lost is seen.

The ref domain keeps a 3-bit Gray count of its own edges. The fb domain samples it on fb falling edges and takes it over at the following rising edge, then compares it at the next falling edge with the value one fb cycle earlier. An unchanged count is a fb cycle without a reference edge. ref_lost is set once the run of such cycles reaches the threshold: 1 while lock is seen in the fb domain, and otherwise 1.5 times the number of fb cycles between the last two reference edges seen, at least 2. In lock a missing reference edge is flagged 1.5 reference periods later. A single toggle would alias when fb is slower than ref, which a trial band can be.

ref_lost raises freeze and clr at once, with no ref edge needed. en is left as it is, so the output keeps running at the held frequency. The ref domain counts ref edges while it sees ref_lost and clears the flag after every 4th, and every calibration clears it as well. When the reference returns the lock detector is cleared, en falls, and en rises again only once lock has been seen. If lock does not return within 1024 cycles the logic recalibrates.

en is launched from the fb domain through a two-flop synchroniser and one more flop. The gate synchronises it again to ck.

### Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | reference from the input buffer |
| fb_clk | in | 1 | divider output |
| rst_n | in | 1 | chip reset, asserted low, asynchronous |
| slot | in | 1 | divider slot around the rising edge of fb |
| ready | in | 1 | vctl within 50 mV of the fast end |
| closed | in | 1 | latched gate enable is low |
| addr | in | 3 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable, sampled on ref_clk rising |
| rdata | out | 8 | read data of addr, combinational |
| band | out | 4 | band code, reset 8 |
| mod | out | 3 | M - 5, reset 5 (M = 10) |
| bias_en | out | 1 | bias enable, reset 1 |
| pre | out | 1 | pre-charge to the fast end, reset 1 |
| mid | out | 1 | preset to the window centre, reset 0 |
| freeze | out | 1 | pump frozen, reset 1 |
| clr | out | 1 | PFD held clear, reset 1 |
| div_rst | out | 1 | divider, gate and corrector reset, high while the ref domain is in reset |
| en | out | 1 | gate enable, reset 0 |
| hold | out | 1 | corrector hold, high while en is low, low once the gate has reported open |
| lock | out | 1 | lock status |
| ref_lost | out | 1 | reference loss flag |
| cal_fail | out | 1 | calibration failed |

### Registers

Registers are 8 bits wide in the ref domain. Bits not listed read 0 and ignore writes.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 force band, 2 recalibrate | 0x01 | enable and force band read and write, recalibrate reads 0 and starts a calibration when written 1 |
| 1 | modulus | M in 3:0 | 10 | a value outside 5 to 10 is refused and sets bad_write |
| 2 | margin | 7:0 | 5 | read and write, used by the next search |
| 3 | band | 3:0 | 8 | read only, the band output |
| 4 | force value | 3:0 | 8 | read and write |
| 5 | status | 0 ready, 1 lock, 2 ref_lost, 3 cal_fail, 4 bad_write, 5 closed, 6 busy | 0 | read only, except that writing 1 to bit 4 clears bad_write |

An accepted modulus write, a change of the force band bit, a write of 1 to recalibrate, and a write to the force value while the force band bit is set each start a calibration through CLOSE. ready, ref_lost and closed are read through their ref-domain synchronisers. busy is set in every state except RUN, OFF and FAIL.

### Times

Times are in ref cycles of 20 ns.

| Interval | Cycles | Time |
|---|---|---|
| bias settling after bias_en rises (BIAS_SETTLE) | 320 | 6.4 µs |
| ready timeout | 64 | 1.28 µs |
| trial settle, including the count's latency | 4 | 80 ns |
| search window | 32 | 0.64 µs |
| check after each window | 2 | 40 ns |
| search with its confirming window | 190 | 3.8 µs |
| mid preset | 4 | 80 ns |
| lock timer from release, and relock timer | 1024 | 20.5 µs |
| lock count | 32 | 0.64 µs |
| loss of lock | 4 | 80 ns |
| wait after en is seen low, before closed is taken | 4 | 80 ns |
| ref_lost clear after the reference returns | 4 | 80 ns |
| reset release to the first trial, ready already high | about 9 | 0.17 µs |

BIAS_SETTLE is a parameter. Its default covers the bias filter's bypass pulse (2.7 to 3.4 µs) and the settling of icore within 2% after it (0.5 to 1.0 µs) with about 2 µs to spare. Without acquisition, a start from reset release reaches the release of the pump about 4.05 µs later.

### Clock crossings

| Signal | From | To | Method |
|---|---|---|---|
| fb edge count | fb | ref | 9-bit Gray code, two flops |
| ref edge count | ref | fb | 3-bit Gray code, falling-edge flop then rising-edge flop |
| en request | ref | fb | two flops |
| en | fb | ref | two flops, for CLOSE |
| ref_lost | fb | ref | two flops |
| ref_lost clear | ref | fb | toggle, two flops and an edge detector |
| lock | ref | fb | two flops, for the loss threshold |
| ready, closed, slot | analog | ref | two flops |

The Gray buses must reach their first flops with less skew between bits than one period of the faster clock. The flow must constrain them with a maximum delay rather than leave them as false paths.

### Results

| Check | Result |
|---|---|
| `verilator --lint-only -Wall` (5.032 and 5.046) | no warning |
| Yosys `synth -top enaclk_ctrl` (0.69) | 866 generic cells, 171 of them flops, no latch, `check` clean |
| Icarus reset test (`python3 benches/logic.py`, Icarus 12 and 13) | unknown_outputs = 0 |
| logic bench on the parameter files of the model bench (below) | failures = 0, one listed miss (supply_step), 36 cases |

The reset test runs both clocks from power-up with fb unrelated to ref, holds closed high and ready low, and places slot around every ref edge. It walks the read address over every register, writes each register (a forced band reaches lock and raises en), turns the enable bit off and on, and applies reset a second time while the logic runs. Every output bit is checked every 5 ns from the moment reset is first applied. Its own tests plant an undriven output (1 unknown bit) and a band with no reset value (8 unknown bits, band and its read-back) in copies of the logic, and check that a source that does not compile, a missing Icarus and garbled output each fail. `make logic` runs the lint, the synthesis check, these tests and the reset test.

## Logic bench

The logic bench (`model/logic_bench.cpp`, built by `make logic-bench` into `build/bin/logic_bench`) closes the Verilated `enaclk_ctrl` around the loop model's ring, divider, PFD, pump, filter, pre-charge and gate. It reads `model_typ.txt`, `model_slow.txt`, `model_fast.txt`, `model_supply_high.txt` and `model_supply_low.txt` from `tests/cases/` (or from the folder given as its argument) and prints `case NAME pass` or `case NAME FAIL: reason` for each case, then `failures = K`, the number of failed checks. A missing or unreadable file fails every case that needs it, and the bench then exits with status 2. A crash exits non-zero as well. `python3 benches/logic.py` builds and runs it and prints `failures` next to `unknown_outputs`.

Cases known to fail are listed in `tests/cases/logic_misses.txt`, one a line with its reason. A listed case still runs and prints its reasons as `case NAME MISS: reason`, and its failed checks are counted in `listed_misses` instead of `failures`. A listed case that passes, or a listed name that the bench does not have, counts as a failure, so the list cannot go stale. The list holds supply_step: calibrated on the 1.26 V curves, the lock point falls below the fast end of the 1.14 V window at N = 10, 12 and 16, because the window's fast end does not follow the supply.

The reference is a clock at fref, and the bench can stop it, delay it, or hold back the gate's closed report. These rules are checked at every evaluation of the logic in every case, and each broken rule counts once in a case:

- band, mod, pre and mid change only while the gate is closed and en is low;
- hold is high while en is low, and falls only once the gate reports open;
- bias_en falls only with the gate closed and the pump frozen;
- ref_lost is never high without freeze and clr;
- en is high only with the bias on, no preset, and the pump running or the reference lost, and it rises only with lock;
- mod stays within M = 5 to 10, and div_rst rises only in reset.

| Case | Run | Checks |
|---|---|---|
| cold_CORNER_nN | cold start at each corner and each even N from 10 to 20, with the reference at four phases against the ring | en rises, the calibration runs once, the band is the slowest whose count reaches 32 + margin within one count, mod is N/2, and over the 200 cycles after en lock and en hold, fb runs within 0.1% of fref and vctl stays in the window |
| calibration_fails | N = 20 with every band scaled to 0.9 of N·fref at the pre-charge level | one retry from band 8, cal_fail after two searches, en never rises, the gate is closed, the pump is frozen and pre and mid are off |
| gap_precharge, gap_window0 to gap_window4, gap_acquire | 1 µs without reference during the pre-charge, in each of the five search windows, and after the release | ref_lost set while the reference is away and cleared within 10 periods of its return, a gap in a window moves the release by one window, the band follows the search rule, and the loop locks |
| gap_lock | 1 µs without reference in lock | ref_lost within 2 periods of the first missing edge, en held through the gap and dropped once the reference returns until lock is seen again, no recalibration |
| lock_loss_relock | the reference delayed by 0.3 of a period in lock | lock and en fall, en rises again with lock, no recalibration and no ref_lost |
| lock_loss_recalibrate | N = 14, the ring slowed until its band misses N·fref even at vctl = 0 | en falls with lock, the band is held for 1024 cycles, then a recalibration finds a faster band that locks |
| modulus_write | M = 8 written in lock at N = 20 | en falls before band, mod, pre, mid or bias_en change and hold rises with it, mod changes once, no ref_lost, lock at N = 16 |
| late_closed | as modulus_write, with the closed report 2 µs late | nothing changes before the report arrives |
| band_force | force value and force bit written in lock, then the force bit cleared | the force value alone changes nothing, the forced band is reached directly after en falls and locks, and clearing the force searches again |
| bad_modulus | M = 4, 11, 0, 15 and 255 written in lock | bad_write set, the modulus register unchanged, no output changes, bad_write cleared only by a 1 in bit 4 |
| disable_enable | enable bit cleared in lock, then set | en falls, then bias_en after freeze, the ring stops, the pre-charge starts at least 4.4 µs after bias_en rises, and the loop locks on the same band |
| reset_in_lock | rst_n low for 4 cycles in lock | en falls at once, the reset values reach band, mod, pre and mid only after the gate closes, and the loop locks again |
| supply_step | calibration on the 1.26 V curves at each N, then the ring's curves blended into the 1.14 V ones over 20 µs in 50 steps | lock and en never fall, and vctl ends inside the 1.14 V window with fb on fref |

The 4.4 µs of disable_enable covers the bias filter's bypass pulse (up to 3.4 µs) and the settling of icore within 2% after it (up to 1.0 µs). The supply case changes only the ring's curves, and the pump, leakage and pre-charge keep their 1.26 V values. Before lock the reference-loss flag can take up to about 4 periods on a trial band whose fb runs near half the reference, so the 2-period limit is checked in lock only.

Every case passes on stand-in files made from the development parameter file, with the curves scaled by 1, 0.85 and 1.15 for the three corners and by 1.04 and 0.96 for the two supplies. These figures describe the logic on those stand-ins and not on the corner benches.

