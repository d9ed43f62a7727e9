# dcc: runt pulses at clk_out when the gate opens

The dcc testbench's opening run (`python3 benches/dcc.py --opening`, row gate_opening_pulse) starts the bias, the ring, the corrector and the gate from power-up with vctl at the lock point and the corrector held, and opens the gate after 200 ns with en and hold as the logic drives them. With hold falling on the fb edge at which en rises, the shortest pulse after the opening at slow is a low pulse of 32.85% of the period at 1000 MHz and 39.51% at 500 MHz, against the 40% of gate_pulse. typ gives 41.32 and 43.57% and fast 44.53 and 45.27%, by hand on the merged extraction.

Two things add up. While held, the corrector presets vc to mid-range (0.533 V at slow), far from the trim that slow needs, and that preset alone gives clk_out 61/39 at 1000 MHz. At the release, avg, held at ref (0.570 V), is joined to sf, which has sat at 0 V behind the gated pin, and the gate has not yet opened, so the integrator sees a pin with no pulses and drives vc down to 0.449 V before it turns. In the runs that found the fault, releasing hold 10 ns after en still dipped to 36.3%, so a later release alone does not mend it.

## First repair, withdrawn

The corrector was made to trim on its own output while held. A pair of transmission gates in front of the 20 kΩ average took the corrector's output while hold was high and the converter's pin while it was low, and the mid-range preset, the switch between sf and avg, the preset of avg and the switch in the integrator's tail were removed, so the integrator ran all the time. The logic raised hold whenever en was low and lowered it on the third fb edge after en, once the gate's open report had passed its two flops. The logic bench checked that hold is high while en is low and never falls before the gate reports open, and with the old sequence in a copy of the logic 35 cases failed on that rule.

The opening run then gave, by hand on the merged extraction (1000/500 MHz):

| Corner | before | with the repair |
|---|---|---|
| typ | 41.32 / 43.57 | 46.42 / 48.88 |
| slow | 32.85 / 39.51 | 43.97 / 48.08 |
| fast | 44.53 / 45.27 | 48.81 / 48.63 |

At the four crossings, with each crossing's own search, it gave 47.07/47.91% at slow_cold, 48.42/47.48% at fast_hot, 43.10/45.61% at slow_fastrc and 48.70/48.59% at fast_slowrc. signoff sim of the dcc bench at slow gave a duty of 51.47 and 50.22%, and the whole transistor loop at slow (`make loop-whole CORNER=slow`, 4166 s of bench CPU), which had stopped with no clock at clk_out, locked with a last error of -59.18 ps, a spread of 9.51 ps, 999.9713 MHz and 51.27% duty at clk_out.

The clean-clone CI run of that revision (289ff05) failed. The model bench at typ and fast stopped in its pump deck, and the loop bench's warm start at typ and fast, on "Transient op failed, timestep too small" after gmin and source stepping had failed. Both decks carry the corrector with hold high and the ring at its operating point, so the operating point had to solve the loop through the corrector's own output, which the old preset had left open. slow converged. The repair was reverted.

## Second repair

The warm start of the loop bench at typ, run by hand from the CI run's deck on the first repair's netlist, failed the same way, with every node NaN. Three variants of it found their operating point by source stepping: vc set by `.ic`, avg set by `.ic`, and hold low, which selects the pin. Taking the own-output tap from the trim stage's complement ahead of the level shifter still failed, so the trouble is the gain of the loop through the integrator during source stepping, not the shifter's latch alone. The loop must be open while the operating point is found.

The corrector now takes the logic's rst, the divider and gate reset that is high while the logic's reference domain is in reset. In reset, vc is preset to mid-range and the integrator's tail is off, as the old preset did while held, so every operating point found at power-up has the loop open. After reset the integrator runs, on the corrector's own output while hold is high and on the converter's pin while it is low. The logic's hold sequence and the benches' timing are those of the first repair.

By hand on the merged extraction, the warm start at typ and fast found its operating point (source stepping at typ, as the landed circuit's deck needed, and gmin stepping at fast). The model bench's pump deck ran at each corner's own band (2 at typ, 0 at slow, 5 at fast). At typ with band 8, a band that the bench does not choose there, its third sweep (pump frozen) failed to find an operating point. The landed circuit passed that deck. The opening run gave (1000/500 MHz):

| Corner | shortest pulse (%) |
|---|---|
| typ | 46.33 / 48.87 |
| slow | 43.74 / 47.92 |
| fast | 48.89 / 48.21 |

signoff sim of the dcc bench at slow gave a duty of 51.49 and 50.21% (vc 0.925 and 0.798 V), against 51.71 and 50.49% (vc 0.908 and 0.769 V) before. Its ten mismatch samples at slow, which CI does not run, gave 49.64 to 58.81% with six values over 52%, where the circuit before the repair gave 50.45 to 52.72% with two over 52% (the two netlists draw different samples). The worst sample ends with vc at 1.09 V, where the trim's range ends, so the trim's range at slow is too narrow for the corrector's own path under mismatch (open list, duty_mismatch).
