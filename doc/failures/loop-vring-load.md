# Loop preset missed the lock point by 18%

The first whole-transistor loop at typ chose band 3 and preset vctl to 0.449 V, where the ring's tuning curve crossed 1000 MHz. With the PFD still cleared, the loop's own ring ran at 819 MHz at that preset, and the loop had to acquire from 18% off instead of settling a phase step.

A bench of the bias and ring with and without the duty-cycle corrector (typ, band 3, vctl 0.449 V) gave 1002 MHz without it and 819 MHz with it, and vring fell from 0.863 V to 0.812 V. The corrector's delay stages run on vring and draw 44 to 71 µA of the ring's current, which the tuning-curve bench did not see because it loaded ck with a capacitor and a buffer only.

The vco bench now loads ck and vring with the corrector itself, held in closed loop through a kit buffer, so the curves, the band choice and the preset see the ring's real loads. A corrector that draws no ring current (its own replica of the ring's supply) would remove the interaction and is left for a later revision.
