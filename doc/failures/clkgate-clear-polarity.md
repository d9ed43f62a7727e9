# Clock gate: master latch cleared to the wrong state

The first cut cleared every flop stage with a NOR in its loop. In the master latch of each flop the NOR output holds the inverse of the stored bit, so forcing it low stored a one. The slave then read that one as soon as the clear was released, and the gate opened by itself.

benches/gate.sp at the slow corner showed it in the 500 MHz run. In the power-up case with ck held low, the idle clear was released by the first growing ck pulse, the second flop came out set, and a pulse of 15.6% of the period reached the output (min_pulse_pct = 15.6, startup_pulses = 1). The same case passed at typical and at 1 GHz only because the release fell at a harmless time.

The master stages of both flops now use a NAND with the inverted clear, which forces the stored bit low, and the slaves keep their NOR. The bench also counts output pulses after the first release of rst while en is still low (stray_pulses), so a flop that comes out of a clear set is seen at any timing.
