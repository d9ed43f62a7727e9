# Clock gate: closed report of the wrong sense

The gate drove its closed output from g2, the NAND of the latched enable g1 and the inverted clear, through one inverter. closed was therefore g1 AND clrb: high while the latch held the enable and the gate passed ck, low while the gate was closed or cleared. The logic reads closed high as a closed gate. By the logic's source, a part built this way waits in CLOSE after reset release for a report that never comes, so no pre-charge, search or lock follows. The closed-qualified reset of band, mod, pre and mid is never applied while the gate is closed, and hold's return after the gate closes is inverted as well.

No bench met the two together. The logic bench's gate model and the Icarus reset test both give the logic a closed that is high when the gate is closed, the gate decks counted pulses that passed while closed was low as faults, and the loop bench drives the logic's pins from sources.

The gate bench now reads closed through its kit buffer, as the logic does, and judges it against en (high from 3 periods after en falls, low from 3 periods after en rises) and against rst at power-up (high from 12 periods after power-up while rst holds the gate, low once it opens). Before the fix every one of the 78 settled readings at slow was wrong (signoff sim of the gate bench).

The report's inverter now takes g3, the inverse of g2, so closed is high while the latched enable is low or the gate is cleared, and its load moves from g2 to g3. The same run reads no wrong level of the 78 at slow. At power-up in the start deck closed rises once at the idle clear (9.3 ns at slow) and stays high until rst is released. In the timing deck at slow the latch's settling went from 129 to 137 ps, its setup from 215 to 222 ps and its hold from 383 to 373 ps, with the extra gate load on g3.
