# String tests in the ngspice control blocks

The cold and hot halves of `benches/pfd_cross.sp` gave identical pulse widths at the slow corner (453.8 ps at zero error, the same as the slow corner itself) and at the fast corner, so one of the two temperatures was never applied. An ngspice `if` does not compare strings: `$tend eq 'cold'` is parsed as a test on vectors named `cold`, which do not exist, so it was always false. The same construct in `benches/pfd.sp` (`$side eq 'fb'`) only worked because vectors named `ref` and `fb` happen to exist after a run, which made the sign of the phase step depend on the previous waveforms.

Every string test in the PFD and divider decks now uses `strcmp` and tests the number it returns. The sweep and the crossing runs were repeated at typ, slow and fast after the change.
