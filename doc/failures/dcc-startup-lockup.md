# dcc: corrector locked up at start-up on its own supply

The first open-loop run of the ring with the regulated corrector (slow corner, band 0, vctl 0.62 V, hold released at 10 ns) never produced a clock at clk_out. Node by node, the regulator's output vreg was 0.67 V against 0.78 V on vring for the first 20 ns, the level shifter did not flip from such a low supply, so the gate saw no edge of ckc and stayed closed after en. With sense low, the integrator drove vc to 0 V within 150 ns, where the trimmed falling edge no longer completes at 1 GHz, and the corrector stayed dead for the rest of the run.

Two things caused the low vreg. With the ring stopped at the operating point nothing loaded vreg, so it floated up on leakage with the pass device off, and when the ring started the 10 µA amplifier needed about 50 ns to slew the pass gate down through its 1.5 pF Miller capacitor. A third fault kept the integrator from recovering. Sense is low while the gate is closed, and avg took 25 ns to rise after release, so every release first pushed vc down, by 0.26 V at slow even in the original corrector on vring.

The fixes are a 20 µA bleed on vreg, an amplifier with a 40 µA tail and a 1 pF Miller capacitor, and a switch that cuts avg from sense and holds it at ref while the corrector is held. In the regulator bench at slow a step of vring by 0.11 V together with a load step from 0 to 60 µA now settles within 10% in 22 ns instead of 50 ns. The same open-loop run then started at once, and the duty at clk_out settled near 50%.
