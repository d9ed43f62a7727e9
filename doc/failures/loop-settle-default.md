# Loop bench ran twice the settling time that it was designed for

The sign-off runs in CI stopped the loop bench at its time-out at every corner (100 minutes, then 110), so lock_typical, lock, spur and power had no figure. The development runs and the README used 2.5 µs after the phase step, but the bench's own default was still 5 µs, so the closed run in sign-off was twice as long as intended. A 100 ns closed run at typ takes 186 s of CPU (about 140 s of it in the transient, with 4.2 Newton iterations a time point at the 20 ps step), so 5 µs needs about two hours of CPU. The 2.5 µs run at typ took 3722 s.

The settling time follows from the loop's equations. With Icp = 3.6 µA, R1 = 30 kΩ, C1 = 40 pF, N = 20 and Kvco near 1.36 GHz/V, the loop is overdamped (ζ near 1.5) and the phase error after a step decays in two modes, a fast one of about 160 ns and a slow one of about 1 µs that carries 18% of the step with the opposite sign. The mixed loop (every block but the ring and the output path on transistors) first met the lock criterion over the 16 reference cycles up to 1.5 µs, only just (largest error 98 ps, spread 17 ps), and over the last 16 cycles of its 2.5 µs run with 52 ps and 5.7 ps. The extra microsecond is about one time constant of the slow mode.

The bench's default is now 2.5 µs, and the README states the figure that the code uses.
