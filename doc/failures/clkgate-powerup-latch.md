# Clock gate: start-up pulses through a latch that rst cannot reach

In the first plan rst cleared the two flops and left the enable latch alone, so that a pulse in progress is never cut. The latch is opaque while ck is high, so with ck standing high at power-up it keeps whatever state it came up in. A copy of benches/gate.sp was run at typical and 1 GHz on that variant (the second flop cleared by rst directly, the latch without a clear). In the case with ck held high and the latch powered up set, the output stayed high from power-up, and the growing start of ck reached it with two short low gaps before the latch opened on a wide enough low phase (startup_pulses = 2). Clearing the latch from rst directly would instead cut a pulse in progress whenever rst arrives during a high phase.

The clear of the second flop and the latch now comes from rst only while ck has stood still for the idle time, from two small detectors that a weak PMOS charges during a static high or low and each opposite phase empties. While ck runs, rst clears the first flop alone, and the gate closes through the synchroniser on whole pulses. The same variant run gave no runt on the 20-step reset sweep at 1 GHz, because the latch already closes on the ck edge two stages ahead of the gate's clock, but its margin there rested on the latch resolving a late clear within about one gate delay. The final design leaves no asynchronous clear on the second flop or the latch while ck runs.
