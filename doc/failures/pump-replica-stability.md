# Pump: replica loop oscillated after the sink was enlarged

The larger sink adds gate capacitance on vbn and lowers the sink's transconductance. That lowers the replica loop's second pole and its right-half-plane zero. In the full-window step run (benches/pump_step.sp, slow corner), vbn and the replica node kept oscillating for the whole run with the 0.25 pF Miller capacitor alone, and also with a symmetrical output stage that was tried for more vbn range. With the degenerated sink and a 10 kohm zero resistor the net charge per reference cycle still rang between +3 and -3 fC.

The Miller capacitor is now 0.5 pF in series with 35 kohm of rppd. In the same deck at typ, slow and fast, the charge per cycle is back within 0.2 fC of its settled value seven reference cycles (140 ns) after a step across the whole window. The settling is slew-limited by the 4 uA tail.
