# dcc: runt pulses at clk_out when the gate opened

The dcc testbench's opening run starts the bias, the ring, the corrector and the gate from power-up with vctl at the lock point and the corrector held, and opens the gate after 200 ns with en and hold as the logic drives them. On the corrector as it was, with hold falling on the fb edge at which en rose, the shortest pulse after the opening at slow was a low pulse of 32.85% of the period at 1000 MHz and 39.51% at 500 MHz, against the 40% of gate_pulse. typ gave 41.32 and 43.57% and fast 44.53 and 45.27%, so only fast had any margin.

Two things added up. While held, the corrector preset vc to mid-range (0.533 V at slow), far from the trim that slow needs, and that preset alone gave clk_out 61/39 at 1000 MHz. At the release, avg, held at ref (0.570 V), was joined to sf, which had sat at 0 V behind the gated pin, and the gate had not yet opened, so the integrator saw a pin with no pulses. avg fell to 0.33 V, and the integrator drove vc down to 0.449 V before it turned. About 15 cycles ran near 66/34. In the runs that found the fault, releasing hold 10 ns after en, once the gate had opened, still dipped to 36.3% and the first pulses came from the preset alone at 39.0%, so a later release alone could not mend it.

The corrector now trims on its own output while held. A pair of transmission gates in front of the 20 kΩ average takes the corrector's output while hold is high and the converter's pin while it is low, so the average is continuous across the change and there is no node left at the gated pin's level. The mid-range preset, the switch between sf and avg, the preset of avg and the switch that cut the integrator's tail are gone, so the integrator runs all the time. The logic raises hold whenever en is low and lowers it on the third fb edge after en, once the gate's open report has passed its two flops, so the corrector never trims on a gated pin. The logic bench now checks that hold is high while en is low and never falls before the gate reports open. With the old sequencing put into a copy of the logic, 35 cases failed, each with hold falling before the gate reported open.

While held, vc trains on the corrector's own output, which the gate's path then moves by about 2% at the pin. At slow and 1000 MHz the first pulses after the opening run 53.4/46.6 at half the supply, and the duty reaches the pin's own settling point once hold has fallen. The shortest pulse there is a low pulse of 43.97%, judged at 90% of the supply.

## Results

Shortest pulse at clk_out from the gate's opening (%), from `python3 benches/dcc.py --opening` by hand on the merged extraction, before and after the change.

| Corner | before, 1000 MHz | before, 500 MHz | after, 1000 MHz | after, 500 MHz |
|---|---|---|---|---|
| typ | 41.32 | 43.57 | 46.42 | 48.88 |
| slow | 32.85 | 39.51 | 43.97 | 48.08 |
| fast | 44.53 | 45.27 | 48.81 | 48.63 |

The full run from power-up at slow and 1000 MHz (`--full`), which had stopped before, now settles at 51.46% with vc at 0.935 V.
