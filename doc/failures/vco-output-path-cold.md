# vco: comparator output path stopped ck at slow and cold

On the extracted ring at slow_cold (ss, 1.14 V, -40 °C) ck stopped at band 0's fast end, where the vco bench ended on "ck stops or never starts", and in band 1 after five edges. The output path was a pair of PMOS-input comparators that compared the first slicer's output s1 with a mid-swing replica, followed by an edge-alignment pair and the ck driver. The slicers run on vring, so s1 and the replica sit near 0.45 V when vring is low. The comparators' common source then came within 30 to 70 mV of vdd, their tail units fell into triode, and no sizing of tails, pairs, loads or slicers toggled ck at slow, slow_cold and fast together (vco-output-path-speed failure note). Any stage that takes the slicer's level on vdd has the same fixed headroom, and an inverter on vdd driven directly by s1 was therefore not pursued.

## Fix

s1 now reaches a restore inverter on vdd through a coupling capacitor (xcc1). Its input ra is held at vm, the trip point of a replica inverter whose input and output are joined, through a feedback pair (an NMOS with its gate on vdd beside a PMOS with its gate on vss). The inverter switches at the middle of whatever swing the slicer gives, and a second inverter and the ck driver follow. s2 and s3 drive copies of the stage, so the three ring nodes carry the same load. The copy on s3 has a replica of its own, so that neither ra3 nor vm runs along the ring nodes.

## Attempts on the way

Each case below is on the merged extraction of its own drawing (`make gds pex`).

| Output path | Result |
|---|---|
| inverter held at its threshold by a feedback pair (0.15/6 µm each) from its own output, 25 fF coupling | ck stopped at band 0's fast end at slow, slow_cold and slow_fastrc (vco bench at the seven corners, bands 0, 1, 8 and 15). At slow, ra swung 0.34 to 0.82 V but ia only 0.38 to 0.82 V, since the long pair loads both nodes and its voltage runs rail to threshold |
| ra on a replica's vm through a pair of equal width (0.15/2 µm) | ck stopped at slow_cold band 0 after 16 ns of a 20 ns hand run. The NMOS of the pair conducts far more when ra is below vm, so ra centred 65 to 90 mV above vm, and the pulses of ia narrowed until ckb lost them |
| PMOS of the pair at four times the NMOS (0.6/2 µm), restore inverter 1/0.5 µm, 25 fF | ck toggled at every corner and crossing, but band 0 at slow_cold reached 1187 MHz, the raw duty there was 56.5% (`make vco-shape` at slow_cold), and with 20% more wiring on the output path ck lost edges |
| slicers at 0.6/0.3 or 0.8/0.4 µm to lighten the ring nodes | band 0 at slow_cold rose to 1273 or 1230 MHz on n1, but s1 no longer swung enough for the coupled stage and ck lost edges |
| restore inverter, replica and first ck inverter at 2/1 µm, 38 fF coupling, pair at 1 µm length | kept |

In a test deck with a square wave on s1 the balanced pair held the mean of ra within 13 mV of vm at slow_cold, typ and fast_hot, at 120 MHz and 1.2 GHz, against 40 to 90 mV for the pair of equal width. The pair gives 40 to 75 kΩ over the corners, so ra settles within about 10 ns after the ring starts and keeps a swing at band 15's slow end, 118.6 MHz at slow_cold. A higher resistance takes ck that much longer to reach its duty after a start from the operating point, and the vco bench's shape runs read their duty inside that time.

## Result

On the merged extraction of revision 3d53ccb (`make gds pex`, then `ENACLK_CELLS=build/pex/cells.spice python3 benches/vco.py --corner NAME --bands 0 1 8 15` by hand) ck toggles at bands 0, 1, 8 and 15 at both ends of the control window at every corner and crossing.

| Corner | band 0, fast end (MHz) | band 15, slow end (MHz) | CPU (s) |
|---|---|---|---|
| typ | 1650.3 | 195.2 | 24 |
| slow | 1320.1 | 177.2 | 35 |
| fast | 2098.0 | 245.8 | 26 |
| slow_cold | 1202.1 | 118.6 | 29 |
| fast_hot | 1992.5 | 340.6 | 27 |
| slow_fastrc | 1443.9 | 242.9 | 39 |
| fast_slowrc | 1860.4 | 178.4 | 34 |

With every wiring capacitance on the output path's nets (s1 to s3, ra, ra2, ra3, vm, vm3, ia, ia2, ia3, ckb and ck) raised by 20% in a copy of that extraction, ck still toggles at slow_cold at bands 0, 1 and 15 at both ends, and band 0 reaches 1190.8 MHz at the fast end (same bench, 32 s of CPU). The whole vco bench with the shape runs on the extraction (`--shape`) ran through at slow_cold, typ, slow and fast, with x from 0.754 to 0.970 and the raw duty of ck from 47.82 to 52.12%.
