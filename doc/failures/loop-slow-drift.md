# Loop at slow: phase error still drifting at the end of the run

The whole transistor loop at the slow corner (band 0, vctl and vint preset to 0.4484 V, 1 ns phase step) ended with a largest error of 171.7 ps and a spread of 20.7 ps over the last 16 reference cycles, so it was not taken as locked. The same bench was run again with vring, the corrector's vc, vint, the bias block's filtered gate vng and the pump's replica node rep, its amplifier output vbn and the dump node saved. It reproduced the first run exactly (171.74 ps, 20.68 ps, fout 999.9271 MHz, 4451 s of CPU for the closed run).

## Corrector transient

The corrector's hold is released 10 ns into the run, while sense is still low, so the integrator first pulled vc down and then rang. vc went from 0.48 V to 0.53 V at 120 ns and to 0.35 V at 220 ns, and stayed at 0.378 V from 320 ns on. The corrector's stages then ran on vring and drew its current, so the ring followed vc. Its frequency went from 995 MHz to 1011 MHz and back, and the phase error went from 1307 ps at the first reference edge through 343 ps at 220 ns to -304 ps at 720 ns. That overshoot, about 300 ps past zero, is what the loop was still removing at the end. An open-loop run of the bias, ring, corrector and gate at slow with vctl held at 0.4484 V showed the same swing of vc, with the ring between 995 and 1014 MHz and within 0.05% of its final 1005 MHz only 434 ns after the release.

## What was ruled out

From 0.7 µs to the end vc stayed within 0.06 mV, vng within 1 µV and vbn within 10 µV, and rep followed vctl at a constant offset of 0.72 mV. Neither the bias filter, the pump's replica amplifier nor the corrector moved during the tail. The integral path was measured in the same run. The difference of vctl and vint against the mean pump current gives R1 = 28 to 29 kΩ, and the slope of vint gives an effective C1 of 52 pF, so R1·C1 is about 1.5 µs. With these values and a Kvco of -1680 MHz/V the loop's equations give a slow mode of 1.4 µs, while the error over the last 1.5 µs fits a single exponential of 3.7 µs within 0.33 ps rms.

## Ring frequency creep

Between 1.1 and 2.6 µs vctl rose by 0.24 mV, which at -1680 MHz/V should have slowed the ring by 0.40 MHz, yet its mean frequency rose from 999.899 MHz to 999.925 MHz. At a constant control the ring therefore sped up by about 0.43 MHz (0.043%) in that time, and the loop spent the tail following it. Open-loop runs with vctl held by a source show the same upward creep: 0.04% from 0.4 to 3 µs with the corrector on vring, 0.03% over 1.2 µs with the corrector on its own supply, and 0.09% over 3 µs with the corrector's output stopped. The creep is in the ring or its bias and not in the corrector.

A further open-loop run at slow with the old corrector (band 0, vctl 0.4484 V) saved the bottom plates of the ring's band capacitors. With band 0 every bank switch is off and these nodes float. From 0.3 to 1.1 µs the plates of the banks on n2 rose from 182 mV to 226 mV and were still rising, those on n1 and n3 fell by 2 to 5 mV, and the ring sped up from 1004.90 to 1005.04 MHz, while the ring's tuned current (tn within 1 µV) and icore (within 0.1 mV) stayed put. The floating plates start from the operating point and relax only through the off switches' leakage, so the load of the off banks, and with it the frequency, settles over microseconds. The loop run did not save these nodes, so the link to the closed loop's tail rests on the matching size and direction of the creep. A defined level on the plates of an off bank would remove it, and the same relaxation follows every band change.

## Fix

The corrector's delay stages now run on vreg, a regulated copy of vring from vdd whose only connection to vring is the gate of the regulator's input device, and the sense average is held at the reference while the corrector is held (dcc-startup-lockup). In the open-loop run at slow (band 0, vctl 0.62 V, 973 MHz) vc swung between 0.41 and 0.50 V after release while vring stayed between 0.7776 and 0.7780 V, and the ring was within 0.05% of its final frequency 15 ns after release. The closed loop has not been run again with the new corrector. Because the corrector no longer slows the ring, the band and the preset change, and at 0.4484 V band 0 now runs at 1286 MHz instead of 1005 MHz.
