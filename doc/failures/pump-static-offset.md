# Pump: static phase error at slow with the pump on the ring's share

With the pump current taken as a share of the ring's, the whole transistor run at slow (`make loop-whole CORNER=slow`, schematic, the circuits of this revision with that pump) ended with a largest error of -89.6 ps over its last 16 cycles, against -57.2 ps with the pump on the bias block. The error grew about as 1/Icp, which was read as a fixed charge of about 0.2 fC a cycle that the pump must cancel. No such charge exists on vctl. The PFD and the pump balance at -32 ps at slow, and the rest of the error is charge that the loop was still putting into the filter at the end of the run, because the ring at a held control was still speeding up.

## Block benches

The benches are hand runs of small decks on the schematic, with the circuits of this revision and the pump on the ring's share unless said otherwise. The PFD is driven at 50 MHz with ref through a kit buffer and the IP's route and logic buffer loads. fb comes through a copy of the divider's last two stages (the 0.3/0.6 µm static copy and the 0.6/1.2 µm output inverter) with its route and logic buffer load. The PFD's outputs, with their route loads, drive the pump, whose ibias comes from the bias block (9.43 µA at slow) and whose vctl is held by a source at the lock point. The net charge per cycle is the integral of that source's current over five cycles after 100 ns, and the phase error is taken at half supply on ref and fb as in the loop bench. The error at which the net charge is zero is interpolated between runs at two phase errors.

| Corner, held vctl | Icp, slope of the charge (µA) | Error for zero net charge (ps) |
|---|---|---|
| slow, 0.4855 V | 2.33 | -32.3 |
| typ, 0.4476 V | 3.22 | -17.3 |
| fast, 0.3973 V | 4.74 | -15.7 |
| slow, pump of revision d87b907 | 3.67 | -23.7 |

At slow the zero has two parts of similar size.

| Part at slow | Measured | Error (ps) |
|---|---|---|
| fb's edge of 143 ps (10 to 90%) against ref's 82 ps, so dn rises 423 ps after fb and up 406 ps after ref | 17 ps later | -17 |
| pump with equal inputs from kit buffers on ref and fb (454 ps reset pulses, ibias 10 µA) | -0.036 fC a cycle | -15 |

With the pump of revision d87b907 the second part was -0.024 fC (-6 ps). Both halves on together at DC differ by only -2.2 nA (0.001 fC over a 454 ps pulse), so the sink's 14 kΩ degeneration plays no part and the charge comes from the switching, the dump node and the replica amplifier during the pulse. These were not separated. Idle, the pump draws 65 pA from the held vctl, and the ring, the filter and the pre-charge together draw 9 pA, which is less than 0.002 fC a cycle.

## End of the whole runs

The whole runs (`make loop-whole` at each corner, schematic, the circuits of this revision with the pump on the ring's share) still had vctl rising at the end. Its slope over the last 16 cycles, times C1 + C2 at the corner, is the charge that the filter took each cycle. Added to the block bench's zero, it predicts the error at which the pump supplies that charge, and the prediction lies within 11 ps of the run at every corner.

| Corner | Mean error, last 16 cycles (ps) | vctl slope (µV a cycle) | Filter charge (fC a cycle) | Predicted error (ps) |
|---|---|---|---|---|
| slow | -87.0 | 3.28 | 0.146 | -98 |
| typ | -40.9 | 1.93 | 0.078 | -41 |
| fast | -42.1 | 2.65 | 0.096 | -36 |

Over the last 16 cycles at slow vctl rose by 53 µV, which at -1554 MHz/V would slow a fixed ring by 82 ppm and bend the error by 1.6 ps a cycle. The error's slope changed by only 0.3 ps a cycle, so the ring at a fixed control sped up by about 70 ppm in those 320 ns (0.021% a microsecond) and the loop followed it. The same reading gives 0.014% a microsecond at typ (band 3) and 0.006% at fast (band 7). An open-loop hand run at slow (bias block and ring, band 1, vctl held at 0.4850 V, 2.6 µs from the operating point) shows the creep directly.

| Window (µs) | 0.20 to 0.45 | 0.70 to 0.95 | 1.20 to 1.45 | 1.70 to 1.95 | 2.20 to 2.45 |
|---|---|---|---|---|---|
| Ring frequency (MHz) | 998.979 | 999.551 | 999.840 | 1000.036 | 1000.176 |

The rate falls from 0.11% a microsecond at first to 0.028% at the end, which is near the 0.021% read from the closed run. A second run of the same deck saved the plates of the three off banks on every ring node. Their mean rose from 0.197 to 0.207 V in the first window to 0.248 to 0.257 V in the third and 0.266 to 0.275 V in the last, with the same slowing as the frequency. A creep of this kind was found at slow in band 0 (see Loop at slow: phase error still drifting at the end of the run), where the plates of the off banks float. At the end of a run the loop follows the creep with an error of C·dv/dt·T/Icp beyond the PFD and pump's zero, so the smaller pump current at slow gives the larger error.

## Fix

Once the ring stops creeping, the error settles at the zero of the PFD and pump. While the ring creeps at 0.021% a microsecond, the filter needs about 0.12 fC a cycle to follow it, which adds about 55 ps at slow with a pump of 2.2 µA and about 33 ps with the pump on the bias block (3.6 µA). A defined level on the plates of the off banks would remove the creep, since the plates and the frequency move together as they did in band 0. The loop bench's two-run check, which predicted -137.7 ps at slow, has neither the zero of the PFD and pump nor the creep in its model, and its figure was not traced further.

The zero itself was then brought in with two changes. The divider's fb output inverter is now 1.2/2.4 µm (twice its width), which brings fb's edge to 111 ps at slow and dn's delay after fb to within 4 ps of up's delay after ref. In the pump, the sink switch's NOR has its upb pull-down (xmg11) at 1 µm instead of 0.5 µm. Its drain load delays gkv's rise and its strength hastens gkv's fall, so with equal edges on up and dn the sink switch is on for 439 ps against the source switch's 457 ps at slow (462 ps before), and the net charge of the pump alone goes from -0.040 to -0.007 fC a cycle. The pump is the share pump of the note on the pump current as a share of the ring's, with its cascoded mirror.

The block deck is the one above with three changes: the copy of the divider carries the new inverter, the charge is integrated from the simulator's own time points over the last three of six cycles (with ngspice's integ measure the zero moved between -18 and -38 ps as the time step went from 20 to 2 ps), and the time step is 5 ps with a relative tolerance of 1e-4. A 20 ps step moved the zero by 1.5 ps at slow, and the charge of each of the six cycles agreed within 0.001 fC.

| Corner, held vctl | Icp, slope of the charge (µA) | Zero, before (ps) | Zero, fb inverter alone (ps) | Zero, both changes (ps) |
|---|---|---|---|---|
| slow, 0.4855 V | 2.51 | -32.9 | -20.9 | -8.7 |
| typ, 0.4476 V | 3.44 | | | -1.1 |
| fast, 0.3973 V | 5.20 | | | -1.4 |

The before and fb inverter columns at slow come from the 20 ps step. Sweeps of the NOR's sizes at slow with equal inputs gave these net charges of the pump alone: -0.040 fC as drawn, -0.013 fC with the series pull-up (xmg9, xmg10) at 1 µm, -0.007 fC with the pull-down at 1 µm, +0.010 fC with the pull-up at 0.6 µm, and +0.017 fC with both the 1 µm pull-up and the 1 µm pull-down. With the 1 µm pull-up the zero was -10.8, -6.7 and -6.7 ps at slow, typ and fast (20 ps step, against -9.0, -1.7 and +1.3 ps for the pull-down), so the pull-down was kept for its smaller spread.

After the change, the pump bench gave pump_match 0.061, 0.096 and 0.037% and pump_leak 0.013, 0.088 and 0.026 nA at typ, slow and fast, and the divider bench counted every modulus at 1 and 2 GHz at the three corners (signoff sim, schematic).
