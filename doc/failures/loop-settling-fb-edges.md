# Settling run's phase offset followed the time step

The first settling run made fb in the ring and divider stand-in from an integrated phase, as a tanh of a sine of that phase, so its edges were smooth curves that the solver found only as finely as its step control resolved them. With a test curve for band 3 at typ, the settled phase error came out at +71 ps with a step limit of 100 ps and between -77 and -35 ps with a limit of 1 ns, where it jumped by up to 10 ps from one cycle to the next. The same run with the measured curve did not meet the lock criterion, with a spread of 25.9 ps over the last 16 cycles.

fb now comes from an XSPICE d_osc oscillator whose control is the ring's frequency, carried on the ck net, and whose output is divided by N. Its edges are events, so the solver steps onto each of them. With the same test curve and a 1 ns limit, the error falls smoothly through the loop's slow mode (-92 ps at its extreme, about 0.7 µs after the step) and ends at -12.5 ps with a spread of 3.7 ps over the last 16 cycles.

That run took 287 s of CPU, most of it at the reference and fb edges. slot, which no logic reads in the settling run, is now held low, which took the run to 222 s.
