# Resistor filter raising the bias output noise

An rppd resistor of about 100 kΩ or 200 kΩ with 2 pF of cap_cmim was placed between the output mirror diode and the output gates to filter the core noise. In benches/bias.sp at typ the icore noise at 1 MHz fell from 17.7 to 15.3 and 11.3 pA/√Hz, but at 100 kHz it rose from 25.8 to 35.6 and 41.8 pA/√Hz, and the settling after en grew to 1.5 and 2.8 µs. The resistor's own thermal noise reaches the output gates below the filter corner. The filter was removed and later replaced by a corner near 30 kHz with a bypass pulse during start-up.
