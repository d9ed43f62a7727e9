# dcc: short bench run knocked off its start values

The dcc testbench was shortened by starting the corrector's slow nodes (vc, ci, avg, sf, vreg, g and vring) at the values that the full run from the preset settles to, with the gate open and hold low from the operating point. The first short run at the typical corner, 1000 MHz, did not stay near those values. vc fell by 25 mV within 16 periods and the duty at clk_out rose by 1.8% before it turned back, with a recovery of some 50 ns. clk_out stays low until the ring's first edges have passed the corrector and the gate (about 1.5 ns), and that gap pulled avg about 20 mV below its start value.

Holding the corrector for the first two periods was tried next and was worse. The hold shuts the integrator's mirror, and on release its full tail current drove vc down by about 50 mV. Starting avg and sf 3.3% above their settled values at 1000 MHz and 9% at 500 MHz makes up for the gap. With those values vc stayed within 3 mV at 1000 MHz, and at 500 MHz the duty still swung by 0.3% between 32 and 64 periods, so the 500 MHz run is 80 periods long.
