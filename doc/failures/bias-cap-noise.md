# Noise from the bias filter capacitor

The first filter capacitor was one 30/30 µm NMOS gate. A per-device noise breakdown of benches/bias.sp at typ put it second at 1 MHz, with 2.4 pA/√Hz of the 4.2 pA/√Hz total, because at a gate voltage near 0.28 V the channel is weakly inverted and its long resistance lies in series with the capacitance. The same area as 30 fingers of 15/2 µm gives 7.8 to 8.5 pF over the corners and 0.2 pA/√Hz, and the icore noise at 1 MHz fell to 3.6 pA/√Hz. The capacitor keeps 2 µm fingers in its present PMOS form.
