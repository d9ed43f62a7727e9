# Layout: ring output stopped on the extraction at band 0

On the first extraction the ring itself oscillated at band 0 (about 1.28 GHz at typ and 0.25 V), but ck
stayed low at every corner and the vco_ring bench ended on "v(ck): no rising edge in the window". The
layout was one row of devices over a channel of one track per net. The slicer outputs s1 to s3 carried
about 25 fF of route, and at typ s1 swung only from 0.28 to 0.42 V. The schematic has no estimated wire
load on the slicer outputs or on the comparator nodes. At band 15 the whole path worked.

Shorter routes followed in steps. With the slicers beside the comparators the slicer outputs came to
14.5 fF and swung fully, but the comparator's second stage output ia (19 fF) reached only 0.19 V. PMOS
and NMOS were then drawn as pairs on both sides of the channel, sharing one column per net, with the
capacitors over and under the rows, and ia fell to 13 to 19 fF over several placements. ck still did not
toggle. Copies of these extractions with the route capacitance of the output path's nodes cut to 75%
toggled at all three corners, and one cut to 85% at typ and fast only. Lanes that hold a Metal2 and a Metal4 track
made the channel shallower, and placing the first slicer next to the comparator inputs that it drives
brought s1 from 14.4 to 8.6 fF. ck now toggles at band 0 at every corner, and the ring's row on the
extraction reads 1377.1, 1100.1 and 1790.1 MHz at typ, slow and fast.

The output path has little margin for wiring that the schematic does not show, so the second cut of the
ring should carry estimated loads on s1 to s3, da, oa, db, ob, ia, ib, ckb and ck.
