# vco: ck duty cycle outside 50 ± 4%

The duty cycle of ck was read from the tuning bench's waveforms (benches/vco.py, every band and control step). At the slow corner, steps between 500 MHz and 1000 MHz gave 39.5% to 50.2%. At the fast corner they gave 39.3% to 47.6%. The worst steps are the low bands at the slow end of the control window, where the ring current is lowest. At typ, band 2 at vctl = 0.37 V (990 MHz) gave 46.3%.

The slicer, the mid-swing reference and the two swapped comparators keep the common-mode level the same on both edges, but the ring itself is not symmetric. Its rising edges draw on vring, which is fed by a current source and has no bypass capacitor, while its falling edges discharge to vss through the NMOS, so the stage delays of the two edges differ and the ratio moves with the ring current. A 600 fF capacitor on vring was tried once at the slow corner and did not help (ck 36% at the slow end of the window, with the ring not yet settled after 8 ns).

This is not yet fixed. The dcc's ±5% trim does not cover a raw duty of 39%, so either the ring's pull-up and pull-down must be rebalanced against the ring current, or the output stage must take its two edges from matched transitions.
