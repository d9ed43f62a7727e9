# Two-run substitute could call a loop off frequency locked

The loop bench's lock verdict rested on three things: the settling run met the lock criterion, the transistor run's correction had the right sign, and every fb cycle of the transistor run held N ck cycles. None of them sees the transistor ring run off N·f_ref. The settling run's stand-in ring has no lag and follows the curve that it was fitted to. A working divider gives N ck cycles per fb cycle at any ring frequency. The transistor run placed its reference edges on the ring's own fb period, taken from the ck edges of the warm start, and its fit e[k+1] - e[k] = -g·e[k] + c left c free, so a drift of the error from a frequency offset went into c and nothing judged it.

## Count per reference period

The ck edges are now counted between consecutive reference edges at the PFD. An exact count of N in every period does not hold through the phase step (see ck count per reference cycle read 21 after the phase step). The step's own period is one ck period short, and while the loop pulls the step in the ring runs up to 0.5% fast, so an edge can cross a reference edge. Each period's count is therefore compared with N times its length in reference periods (N - 1 for the step's), and it may differ by one edge, with the periods together also within one edge. A ring 1% off loses or gains two edges over the twelve periods of the run, and a divider that counts N - 1 adds one in every period.

## Reference on its own period

The reference source of the transistor run now takes one phase from the warm start (one reference period after its last fb edge, since the ring starts with a phase of its own) and keeps exactly 20 ns between its edges after that, with the step 1 ns early. A ring off N·f_ref then shows as a drift of the phase error from the first cycle in lock.

## Settled error and offset

The fit of the transistor run's own errors cannot be held to the lock criterion. In the run at typ (signoff sim of the loop bench, revision 98ee81a, schematic) it gave g = 0.0894, c = -45.16 ps and c/g = -504.9 ps, while the whole transistor run at typ stays within 34.4 ps over its last 16 cycles (Closed loop, Whole transistor runs). The loop model on the same step, which has no frequency offset at all, gives c = -44.5 ps and c/g = -503 ps. The error's decrement grows from 10% to 35% of the error over the ten cycles, because the ring lags vctl and the integrator adds to the proportional kick, so a straight line through the decrements crosses zero far below the error's real end point.

The fit is therefore taken on the transistor run's departure from the model's response to the same step, d[k] = e[k] - e_model[k], as d[k+1] - d[k] = -g·d[k] + c with the model's correction factor g. The model starts on the ring's measured curve with no frequency offset, so c is the drift that the model does not explain. A ring 0.5% off the curve drifts by 100 ps a cycle before the loop responds, and c read 70 to 78 ps in the patched runs below. locked now also requires c/g within 100 ps and c under 20 ps (0.1% of the reference period).

## Runs

| Run (typ, schematic) | Settling run locked, largest error, spread (ps) | Lock cycles (ps) | c (ps) | c/g (ps) | locked |
|---|---|---|---|---|---|
| unpatched (signoff sim, revision 1fb0eda) | 1, 17.9, 5.6 | -1.7, -3.5 | -2.35 | -26.8 | 1 |
| stand-in 0.5% above the curve, preset from the measured curve (hand run on a patched copy of 1fb0eda) | 0, 131.6, 41.4 | 92.7, 171.3 | 69.76 | 793.9 | 0 |
| planted fault, stand-in 0.5% above the curve and preset on it (hand run on a patched copy of 1fb0eda) | 1, 17.6, 4.9 | 99.4, 186.1 | 77.88 | 886.2 | 0 |

In the second run the settling run starts 0.5% off its own stand-in and has not settled after 2.3 µs, so the former verdict refused it as well. The planted fault (tests/faults/loop_standin_offset.patch) therefore also presets the settling run where the offset stand-in crosses 1 GHz. Its settling run locks and its correction has the right sign, so of the former verdict only the fb count, which that run did not print, could have refused it. The new verdict refuses it on both c and c/g. Its model agreement (40.8% of the step) and correction factor (0.0432 against the model's 0.0879) miss their rows as well. Every reference period of both patched runs held N ck edges within one, so the count alone does not catch a ring 0.5% off.

The unpatched bench at each corner (signoff sim, schematic, loop bench code of revision 1fb0eda) gives these figures. At every corner one period held one ck edge more than its length gives while the step was pulled in. At typ this was the step's own period, which held N.

| Corner | Own fit c, c/g (ps) | c, c/g against the model (ps) | Departure from the model at cycle 10 (ps) | locked |
|---|---|---|---|---|
| typ | -45.17, -505.2 | -2.35, -26.8 | -15.8 | 1 |
| slow | -54.96, -637.6 | -4.97, -59.7 | -33.2 | 1 |
| fast | -40.75, -531.7 | 1.83, 24.1 | 13.4 | 1 |
