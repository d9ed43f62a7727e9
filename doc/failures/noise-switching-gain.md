# Edge noise taken at the static switching point

The first estimate of the reference buffer's edge noise divided the output noise of `.noise` at the buffer's switching point (input through 200 Ω at 0.608 V, output at vdd/2) by the slew of the output edge. At typ the integrated output noise there was 46 mV rms, which gave about 2.3 ps rms an edge, against a budget of 2 ps for the pump, the reference and the divider together. The ratio of output to input-referred noise showed a static gain of about 290 at the switching point, while the transient edge rose at 20.2 V/ns out of 12.0 V/ns in, a large-signal gain of 1.7. A real edge crosses the high-gain region in a few tens of picoseconds and never builds up the static gain.

The noise bench now caps the output density at the input-referred density times the square of the edge's own gain, the ratio of output to input slew, and applies the same rule to the divider's output stage.
