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

## Ring lag and pump tail in the model

Both delays are now measured on their own blocks at the lock point of N = 20, with the bias block's currents, and the model takes them as the records ring_lag and pump_tail (Loop model, Parameter file). The loop and model benches both measure them. The ring, with the loads of the vco bench, has vctl stepped up by 5 mV and back, and its lag is the phase that the ck edges lose against an instant change of frequency, divided by that change. The pump, with its neighbours as in the model bench, drives a held vctl from kit buffers with up leading dn by 1 ns and then dn leading up. Its tail is the charge that arrives from 0.2 ns after up and dn fall, once the switches' edges are over, and the tail's time constant is the mean delay of that charge.

| Corner | Lag rising / falling (ns) | Pulse and tail charge, sink (fC) | Tail share, sink / source | Tail delay, sink / source (ns) |
|---|---|---|---|---|
| typ | 3.18 / 3.25 | 3.35 and 0.29 | 0.081 / 0.082 | 3.96 / 3.46 |
| slow | 4.73 / 4.88 | 3.21 and 0.24 | 0.070 / 0.072 | 5.74 / 5.66 |
| fast | 2.33 / 2.19 | 3.54 and 0.38 | 0.096 / 0.093 | 2.80 / 2.35 |

The typ and slow rows come from the loop bench's runs, the fast row from the same measurement run alone at the fast lock point (band 7, 0.3977 V). The lag is longer than the estimate above because ck's frequency does not start to move until about 2 ns after vctl at slow, while the tuned mirror's nodes follow it, and the lost phase counts that dead time as well. The tail is smaller than the 0.48 fC seen in the closed loop mostly because the charge injected at the switches' edges, about 0.18 fC at slow, now counts to the pulse.

In the event simulation the ring's frequency follows a level that lags vctl through ring_lag, and the tail's share of the pump's current reaches vctl through a first-order tail, so the pulse's whole charge still arrives. The linear analysis carries the lag as a pole of the ring's transfer and the tail as a pole and zero of the pump's.

The loop bench was run at slow and at typ after the change (schematic, every block on transistors after the settling run). Each before column is the same run's model with the two records taken out of its parameter file, so the transistor side is the same run.

| Figure | slow before | slow after | typ before | typ after |
|---|---|---|---|---|
| correction factor, transistors | 0.0864 | 0.0864 | 0.0912 | 0.0912 |
| correction factor, model | 0.1007 | 0.0835 | 0.0984 | 0.0884 |
| gain_match_pct | 16.5 | 3.39 | 7.93 | 3.01 |
| agreement_pct | 3.89 | 2.96 | 3.24 | 2.83 |
| fall over the first cycle, model / transistors (ps) | 103.8 / 84.7 | 82.7 / 84.7 | 104.6 / 98.5 | 92.1 / 98.5 |

The lag does most of the work. With the lag alone gain_match_pct reads 1.47 at slow and 1.73 at typ, and with the tail alone 14.8 and 6.86. With both, the first cycle agrees within 2 ps at slow and 6.4 ps at typ. The later cycles fall by up to 9 ps less in the model than on transistors (131 against 140 ps in the second cycle at slow), as they did by up to 12 ps before the change, so the model's factor now sits 3.4% and 3.0% below the transistors'.

The model bench at slow, on the same run's parameter file with and without the two records, gives these figures:

| Figure | without | with |
|---|---|---|
| bw_min_mhz | 1.441 | 1.511 |
| bw_max_mhz | 1.837 | 1.954 |
| peaking_db | 0.621 | 0.634 |
| jitter_ps (estimate) | 17.23 | 17.51 |
| lock_time_us | 7.981 | 7.981 |

The extra phase near the crossover lowers the loop's damping, so the closed loop's gain stays above 1/√2 out to a higher frequency. bw_max at slow is then 2.3% under its limit of 2 MHz.
