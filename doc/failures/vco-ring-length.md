# vco: ring at twice minimum length too slow for band 0

A ring of 4 um / 2 um inverters at L = 0.26 um, fed by 150 uA of fixed current, reached only 866 MHz for band 0 at the fast end of the control window in the development tuning run at the slow corner. The target there is 1490 MHz. vring rose to about 0.95 V, where the fixed-current mirror left saturation, so the ring was limited by its own voltage and not by its current.

The ring inverters now use minimum length (6 um / 3 um at L = 0.13 um), and band 0 reaches 1.6 GHz at the slow corner. Flicker noise is kept down instead by long devices in the current mirrors that set the ring current (L = 0.5 um and 1 um). Widening the ring beyond 6 um / 3 um made it slower at the same current (8 um / 4 um gave 1534 MHz against 1587 MHz at the slow corner), because its own gate capacitance grows faster than its drive.
