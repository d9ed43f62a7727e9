# Clock gate: enable latch settling at the slow corner

The enable latch was first made opaque from the ck rise until a copy of ck delayed by six inverters fell, and it drove the gate through a NAND with 0.5 um stacked NMOS. A single-instance run at 1 GHz with en rising once, at the slow corner, showed the latched enable reaching mid-rail 220 ps after the window opened, at the same instant as the window closed again. The delayed copy had used up most of the low phase. benches/gate_timing.sp now measures this margin.

The window now closes on the ck rise and opens when the two-stage clock that also drives the gate falls, since the latch's own delay keeps its output steady until the gate has closed. The latch pass gate, NAND and output inverter were widened. benches/gate_timing.sp now gives 129 ps between settling and closing at the slow corner (settle_ps), 234 ps at typical and 308 ps at fast.
