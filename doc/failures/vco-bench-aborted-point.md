# vco bench: a tuning-curve point aborted on the merged extraction

The first run of the model bench at typ on the merged extraction of the ring stopped with "band11_07500
stops at 9.374e-08 s, before 1.115e-07 s". ngspice had aborted that point's transient with "Timestep too
small" (trouble at the bias enable buffer's inner node) at 94 ns of its 112 ns, at a step of 96.42 ps
(40 steps a period, trap integration). The same point on Magic's netlist of the same drawing ran through,
and on the merged netlist it ran through at a step of 96.0 ps, with gear integration and with trtol=1 (runs
by hand on the bench's own deck). The abort follows the step size, not the merge.

A point whose transient stops early now runs again with the same start and length and 10 more steps a
period, as a point that retries for its drift does. A point that stops on its last attempt still ends the
bench with the same error.
