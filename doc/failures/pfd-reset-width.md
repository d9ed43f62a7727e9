# PFD reset pulse too wide

The first cut of the PFD had two inverters after the reset NAND to set the reset delay. In `benches/pfd.sp` at typ it gave up and dn pulses of 415 ps at zero phase error, well above the intended reset delay. Crossing times of the internal nodes showed that every gate in the reset loop took 55 to 70 ps, and that the flop's q fell 121 ps after qb rose because n2 and qb were both released through narrow PMOS devices.

The two inverters were removed, so the reset delay is now the NAND of both outputs, the clr NAND and the reset driver. The n2 and qb pull-ups, the q pull-down and the reset driver were widened. The pulse at zero error came down to 326 ps at typ, with about 200 ps from both outputs set to reset asserted.
