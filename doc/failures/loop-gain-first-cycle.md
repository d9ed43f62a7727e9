# Model's correction factor 21% above the transistor loop's

In the transistor run at typ (band 3, 1 ns phase step) the fitted correction factor was 0.0993 against the model's 0.1205, and at slow 0.0966 against 0.1263, so gain_match_pct read 21.4 and 30.8. Almost all of the difference was in the first cycle. At typ the error fell by 101.8 ps over the first reference cycle against the model's 127.8 ps, while over the next three cycles the two fell by 133.5 and 136.4 ps, 123.0 and 122.6 ps, and 109.6 and 105.9 ps.

## Pump charge

The first two cycles of the typ run were repeated with a 0 V source in series with the pump's output. The ring and corrector had been revised in between, so the first error was 632 ps in this run. The charge that the pump delivered in each cycle, spikes included, was 2.51 fC in the first cycle and 2.02 fC in the second, against 2.39 fC and 2.04 fC for the static sink current (3.667 µA) over the up and dn widths seen at the pump. The pump's switches and its replica amplifier lose no charge that would explain a 21% shortfall. The current during the pulse is 3.0 to 3.3 µA, however, and the rest arrives in a tail of about 0.3 fC after the pulse.

## Capacitance on vctl

After each pump pulse vctl − vint decayed with a time constant of 16 to 17.5 ns (fitted from 2.5 ns to 19 ns after the reference edge). With the filter alone the time constant is R1·C1·C2/(C1 + C2) = 12.0 ns, so vctl carried more than the filter's 0.40 pF. The proportional kick through R1 then relaxes more slowly, and a larger share of it arrives after the next fb edge and moves the following cycle instead. The first cycle after the step receives nothing from an earlier pulse, so it alone shows the loss. Every later cycle gets back from its predecessor about what it passes on to its successor.

An AC run at 50 MHz of the blocks that hang on vctl, at the lock point of band 3 at typ and with the present ring (control device 52 µm wide), gives these loads:

| Load | Capacitance (fF) |
|---|---|
| ring's control device | 127.6 |
| pump output, idle | 66.5 |
| pre-charge comparators and switches | 20.7 |
| top-level wire load | 16.0 |
| total | 230.8 |

The pump's share is 17 fF below 10 MHz, where its replica amplifier and dump buffer still follow vctl, and rises to 61 to 67 fF above 30 MHz. It is taken at fref because the kick's charge arrives in the pulse's fast edges.

## Fix

The model was right about its filter but was given the filter's own C2, measured on the filter alone, so it never saw the other blocks' capacitance on vctl. The loop bench now measures that capacitance at each corner in a short AC deck (pump idle, ring held at its operating point, pre-charge with pre and mid low, all at the lock point and at fref) and adds the top level's wire load. It writes C2 into the model's parameter file as the filter's C2 plus these loads. The fit, its ten cycles and the step are unchanged.

In the typ run after the fix (loop bench, schematic, every block on transistors after four cycles in lock) the transistor factor was 0.0897 and the model's 0.0984, so gain_match_pct reads 9.70. The same model with the filter's C2 alone gives 0.1241 (38%). Per cycle, the model with the loads falls by 108.4 ps over the first cycle against the transistor run's 94.2 ps, and then by 135.4, 132.2, 118.6 and 102.5 ps against 134.4, 130.3, 117.9 and 102.0 ps. Every later cycle agrees within 2 ps.

## What remains

At slow the same run gives 0.0838 on transistors against the model's 0.1013 (20.3%), with the model's C2 at 0.668 pF (0.439 pF of filter and 229 fF of loads). The model's first cycle falls by 106.8 ps against the transistor run's 81.3 ps, and the later cycles agree within 6 ps, with the transistor run slightly ahead as it catches up. At typ the first cycle is 13% weaker on transistors and at slow 24%.

Two delays that the model leaves out cause the rest of the carry-over. The first is the ring's lag behind vctl, because vring has to follow the tuned mirror's output current. A first-order lag that brings ck's period after the step pulse onto the static Kvco is about 2 ns at typ and 3 ns at slow, and it takes about 7% and 11% out of the first cycle. The second is the pump's tail. At slow the step pulse (1035 ps of up against dn) delivered 3.02 fC during the pulse and 0.48 fC in the 17 ns after it, 3.49 fC in all against 3.54 fC for the static 3.417 µA. At typ the tail was about 13% of the charge. Both move a share of the kick into later cycles. The model would need the ring's lag and the pump's charge delivery in time as parameters, each measured on its own block, to follow the first cycle.
