# Bias filter bypass pulse too short

The first bypass pulse, from a 0.15/20 µm PMOS with its gate on the inverted enable charging a 2/2 µm NMOS gate, lasted about 100 ns at typ, because the delay node's gate capacitance is small below threshold. In benches/bias.sp at typ icore then crept up through the filter resistance and took 4.7 µs to settle within 2% after en rose. The delay node is now charged by a small copy of the core current into a 6/6 µm NMOS gate, so the pulse starts only once the core conducts and lasts 2.7 µs (fast) to 3.4 µs (slow). icore settles in 0.5 to 1.0 µs.
