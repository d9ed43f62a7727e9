# dcc: duty loop underdamped

Once the corrector no longer loaded the ring, the open-loop run at the slow corner (band 0, 973 MHz) showed the corrector's own loop ringing after release. The duty at clk_out went from 43% to 56.6%, back to 48.2%, and was 49.5% and still moving 190 ns after release, with vc swinging between 0.41 and 0.50 V. The integrator with its 1 pF capacitor and the 25 ns average of sense form two poles, and the run gave about 93% of duty per volt of vc, which puts the loop's damping ratio near 0.3.

A 15 kΩ resistor in series with the integrator's capacitor adds a zero near the loop's natural frequency, and 0.2 pF directly on vc keeps the clock ripple that the zero passes off the trim device. In the dcc bench at the typical corner the duty now settles within 0.3% of its final value in about 100 ns at both 1000 and 500 MHz, and the first cycles after release reach 55%.
