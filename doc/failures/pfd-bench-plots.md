# PFD testbench lost its zero-error figures

The first run of `benches/pfd.sp` at typ printed empty values for the zero-error pulse widths, the dead-zone flag and `pfd_ok`, and ngspice reported the vectors as unknown. A vector made with `let` belongs to the plot of the analysis that was current, and every `tran` in the sweep starts a new plot, so the values saved inside the loop were gone afterwards. The figures that must outlive one run are now kept in shell variables (`set`).

The same run flagged the clr case as failed although the outputs stayed below 0.1 mV while clr was high. The check compared the up pulse after release with the 1 ns phase error alone, but the up pulse also carries the reset delay (1408 ps in total). The check now compares the difference of the up and dn widths with the phase error, as the sweep does.
