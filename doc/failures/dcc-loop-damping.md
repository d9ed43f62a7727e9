# dcc: duty loop too slow for the short testbench run

The short dcc testbench run starts the corrector from the settled nodes of a full run and requires the duty of its last 16-period window to be within 0.2% of the one before. At the typical corner and 500 MHz the loop was still ringing at the end of the run (windows of 51.2, 51.8, 51.0, 50.4, 50.26, 49.93, 50.09 and 50.16%), and in 10 mismatch samples at the typical corner every run failed the same check (50.16% to 50.57% over the last two windows at 1000 MHz in the first sample). A mismatch sample moves the settled vc by some tens of mV, so its short run starts that far from its own settling point. In the first sample vc fell from 0.585 to 0.544 V over the 48 ns of the run, at about 1 mV/ns, and was still falling at the end.

The average of sense was the slow part of the loop. Besides its own 0.5 pF, avg carries the gate capacitance of the integrator's input pair, about 0.2 pF judging by the ringing described below, so the average's time constant was near 35 ns rather than 25 ns. Reducing only the integrator (0.25 pF with 30 kΩ in series, 0.05 pF on vc) and the averaging capacitor (0.2 pF) still rang with a period near 60 ns in a short run at the typical corner and 1000 MHz with vc and ci started 30 mV high (windows of 8 periods reached 54.5%, 49.5% and 50.7%).

The average is now 20 kΩ with 0.1 pF, about 7 ns with the input pair. This first moved the settled duty at 1000 MHz to 51.5%, with the mean of sf 18 mV above avg. The switch between sf and avg passes the average's current at mid-supply, where both of its 1 µm devices are barely on and their resistance depends on the level, so the switch shifted the mean of avg away from the mean of sense. It was small against the old 50 kΩ (sf was already 8 mV above avg) and no longer is against 20 kΩ. The switch was widened to 4 µm, after which sf sits within 2 mV of avg and the same run settles at 49.97%.

With the integrator at 0.25 pF and 20 kΩ the typical corner settled within 32 ns, but the short run at the slow corner and 1000 MHz, where the trim gain is highest, rang after the first edges and failed its check (49.63% to 49.96%). The integrator is now 0.5 pF with 15 kΩ in series and 0.05 pF on vc. In short runs of 64 periods at 1000 MHz the last two windows then differ by 0.07% at slow and 0.02% at fast, and by 0.03% and 0.15% at the typical corner with vc and ci started 30 mV high and low.

Two of 10 mismatch samples at the typical corner still failed with 64 periods at 1000 MHz. In the fourth, vc settles about 0.1 V above the typical start value, and the integrator's slow tail was still moving the duty at the end of the run (50.91% to 50.57%). Rerunning that sample's deck for longer gave a difference of 0.17% between the last two windows at 80 periods and 0.07% at 96. The short run is now 88 periods at 1000 MHz and stays at 64 periods at 500 MHz, where the difference was at most 0.12%.

## Results

Duty at clk_out in the short testbench run on the schematic, started from the settled nodes of full runs of this circuit. The corners ran 64 periods at 1000 MHz, and the mismatch samples ran 88.

| Run | 1000 MHz (%) | 500 MHz (%) | CPU (s) |
|---|---|---|---|
| typ | 50.02 | 49.56 | 90 |
| slow | 49.96 | 50.13 | 81 |
| fast | 49.44 | 49.00 | 94 |
| typ, 88 periods at 1000 MHz | 49.98 | 49.56 | 106 |
| typ, 10 mismatch samples | 49.58 to 50.35 | 49.20 to 49.80 | 92 to 124 |

Before the change the typical corner failed its settled check at 500 MHz and every mismatch sample failed it.
