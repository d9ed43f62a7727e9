# Layout: ring nodes carried three times their estimated wiring

On the first drawing the extraction ratio at band 0 was 0.67 to 0.69 (`make extraction-ratio`), and the
extracted ring reached 1100 MHz at slow against the 1190 MHz kept for the search. Each ring node carried
24 to 32 fF of wiring against the 8.5 fF estimated in the schematic, and each off plate of a bank carried
3 to 7.4 fF against its estimate of 0.4 to 2.4 fF. With a bank off, its plate's wiring adds almost fully
to the node, because it is in series with a much larger MIM. A copy of that extraction with the ring
nodes' capacitance halved gave a ratio of 0.84 at slow, so the ring nodes and the plates were the target.

The first steps gained little. Each node's bank was placed beside the stages that drive it, which cut the
longest node route from 77 to under 50 µm, and the ring nodes were given lanes of their own, 1 µm from
other tracks, which removed the runs beside the band bits. The nodes still held 21 to 24 fF. Gate contacts
on the channel side of each device shortened the gate columns but added as much field poly as they saved.

Most of what remained was Metal3 columns and Metal2 bars beside power nets. The vss track lay at the top
of the channel, so every NMOS source column crossed the whole channel next to the ring nodes' columns.
Lanes are now stacked by the share of their pins in the lower row, which puts vdd at the top and vss at
the foot, and the drain bar is drawn nearest the device so that only the source bar lies beside it. The
two large capacitors of each bank sit over their switches with the bottom plate's corner on the drain
column, and the two small ones do so where their drops clear the lower band, so those plates need no
track.

The faster ring then stopped ck at slow, band 0: ia rose only to 0.62 V with the ring near 1340 MHz. The
output path's nets (s1, da, oa, db, ob, ia, ib and ckb) were moved onto the quiet lanes as well, and ck
toggled again. `make extraction-ratio` at revision 6f597cd then gave 0.83 to 0.86 at band 0 on the
netlist of that revision. Later the well gap between the ring and the comparator was cut to the 1.8 µm
that NW.b1 allows and the taps between the first slicer and the comparator were moved, which brought s1
from 7.3 to 6.6 fF.

With the ring's stages at two fingers, ck stopped again on the extraction at slow after about 12 ns of
the vco_ring bench's band 0 run. The lower row of each well group now sits just under the deepest track
that crosses that group, so the output path's columns no longer reach down to the band bits' lanes, and
the second stage is ordered so that ia and ib each span four pairs. ia fell from 12.4 to 11.0 fF and ck
toggled again. The margin stays small. At revision b75733c (two-finger stage PMOS), slow, band 0 and the
window's fast end, a copy of the extraction with 10% more capacitance on the output path's nets misses ck
edges, and one with 20% more stops ck.
