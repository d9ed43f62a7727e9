# Zero-width device crashing ngspice

To remove the rising share from a temperature sweep of the bias at typ, the summing NMOS was given a width of 1 nm. ngspice stopped with a segmentation fault before printing anything. The sweep was run with real widths (1 to 3 µm) instead.
