# Bias settling after a slow supply ramp

With en tied to a rising supply, a 20 µs ramp left icore outside 2% of its final value until 31 to 54 µs after the ramp began (bias testbench with the ramp stretched, slow and fast corners at -40 and 125 °C). The bypass pulse ends while the supply is still rising, and the last part of the core's rise then reaches the outputs through the filter, whose time constant is 3 to 10 µs. Timing the pulse from the core current instead of from en did not change this. A 5 µs ramp settles by 5.0 µs, except 10.6 µs at fast and 125 °C, and the 1 µs ramp of the testbench settles by 1.6 µs. en should therefore rise after the supply is up, as it does when the logic drives it.
