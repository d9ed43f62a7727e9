# Whole loop at slow with the restore stage: the corrector never passed the clock

The whole transistor run at slow (`make loop-whole CORNER=slow` on the merged extraction of the ring with its replica-biased restore stage, revision de0781c, 2628 s of CPU) tracked the reference from its preset in band 0 at 0.4750 V. The phase error went from the 1 ns step to -120 ps by 0.7 µs and back to -48 ps at 2.6 µs with vctl steady within 0.3 mV. clk_out never toggled, so the run's output frequency, duty and lock verdict could not be measured and the bench stopped. The same runs at typ and fast locked with clk_out running.

A 400 ns run of the same deck, saving the corrector's nodes, showed ck at full swing from the start while ckc sat at vdd. vreg was 0.75 V for the first 10 ns and reached 0.80 V only after about 20 ns, and the corrector's restore stage and shifter pass no edge from so low a supply. The bench releases hold with en at 10 ns, as the logic drives it today. The integrator then sensed the closed gate's low output and drove vc from 0.54 V to 0 V within 100 ns, where the trimmed falling edge no longer completes at 1 GHz, and the corrector stayed dead. This is the start-up lock-up of the corrector on its own supply (`dcc-startup-lockup` failure note) and the fault at the cold, low-supply crossing in the open list, now reached at slow because the ring with its restore stage starts with vring and vreg lower than before.

The dcc bench's full run from the corrector's preset at slow and 1000 MHz (`python3 benches/dcc.py --corner slow --search`, same netlists, 409 s of CPU) stopped the same way, so its start nodes at slow and 1000 MHz are still those of the ring before its restore stage.

A run of the same deck with hold kept high until 150 ns, after the gate had opened at about 20 ns, passed the clock from 20 ns on, and after the release vc rose from 0.5 V towards 0.88 V at 300 ns, still moving. So releasing hold only once the gate reports open starts the corrector here, as the logic's repairs ask, but whether vc then settles inside the trim's range was not run. The fix belongs with the corrector's repairs and the logic's hold sequencing, which are not built yet (open list).

## Fix

The corrector now presets only in reset and trims on its own output while held, and the logic lowers hold on the third fb edge after en, once the gate's open report has passed its synchroniser (`dcc-opening-runt` failure note). The whole run lowers hold at 70 ns, 60 ns after en. At slow on the merged extraction (`make loop-whole CORNER=slow`, revision 3f093ad, 3707 s of CPU for the closed run) the loop locked, with a last error of -59.49 ps, a spread of 9.49 ps over the last 16 cycles, 999.9713 MHz and 51.26% duty at clk_out.

The same runs at typ and fast at that revision locked too (last errors -32.80 and -27.13 ps, 49.63 and 49.25% duty at clk_out).
