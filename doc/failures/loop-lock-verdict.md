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

## Type-II fit

The fit against the model above still treated the loop as type I. It took the model's g for the departure d and read c/g as a settled error, but the integral path removes a drift of d that comes from a gain or a frequency error, so a run that converges can read as settling far off. It also could not tell a frequency offset from a settled phase error. A constant current out of vctl settles the loop off by the charge it takes each cycle over the pump's current, yet over ten cycles it drifts d much like a small frequency offset, which the loop removes. A gain scale and an offset are nearly collinear over ten cycles, so a fit with both leaves either one poorly known.

The offset is therefore no longer fitted. The ring's frequency is taken from a line through its ck edges over the warm start's later half, where the PFD is held clear, and compared with the stand-in's curve at the mean vctl of that span. It must be within 0.1%. The step's errors are then fitted by the model's own response to the same step, carrying that offset, with two free terms: a scale of the pump's current, and so of the loop gain, and a constant charge into vctl each reference cycle. The model is then run on with both terms for 125 reference cycles and must meet the lock criterion over the last 16. A constant charge settles the model at Q/(G·Icp), as it does the transistors. loop_gain_match is the distance of the gain scale from 1.

## Runs on the merged extraction

| Run (slow unless named) | N | Ring offset (%) | Gain scale | Charge (fC a cycle) | Run on: largest error, spread (ps) | locked |
|---|---|---|---|---|---|---|
| unpatched (signoff sim, revision e8c4124) | 20 | 0.0165 | 0.919 | 0.031 | 24.8, 8.3 | 1 |
| unpatched (same run) | 10 | 0.0560 | 0.929 | 0.052 | 38.5, 12.6 | 1 |
| unpatched at typ (signoff sim, revision c8f989d) | 20 | 0.0031 | 0.950 | 0.104 | 12.3, 6.9 | 1 |
| unpatched at fast (signoff sim, revision 1272f3a) | 20 | -0.0002 | 0.971 | -0.063 | 31.0, 5.2 | 1 |
| unpatched at fast (same run) | 10 | -0.0403 | 1.003 | -0.055 | 26.6, 4.0 | 1 |
| stand-in 0.5% above the curve (tests/faults/loop_standin_offset.patch, hand run on a patched copy of e8c4124) | 20 | -0.482 | 1.067 | 0.345 | 281.3, 29.3 | 0 |
| leak of about 35 nA from vctl (tests/faults/loop_vctl_leak.patch, hand run on a patched copy of e8c4124) | 20 | -0.0016 | 1.029 | -0.693 | 322.3, 7.0 | 0 |

The unit tests hold the verdict on the recorded slow runs, on the same unpatched run with the model's pump 25% low and high (locked, with the scale found within 2%), and on that run with a constant charge added through the model's response to it, which is refused when it settles 120 ps off either side and passes at 80 ps.
