# Loop bench: the warm start's operating point on the ring with its restore stage

The loop bench at typ on the merged extraction of the ring with its restore stage stopped in its warm start (`signoff run signoff/enaclk.toml` at revision fd005b2, loop bench at typ): the transistor run's deck, which carries the settling run's bias, pump, filter and pre-charge nodes as initial conditions and holds ring node n1 low, found no operating point. Source stepping alone failed, and the fallback deck of that revision, with both gmin steppings ahead of source stepping, failed all three and ended on a NaN solution ("Timestep too small; initial timepoint: trouble with node ref_pad"). The same bench at slow and fast ran through, and the settling run at typ had locked.

## Runs

Each is the failed deck run by hand in a folder of its own (ngspice 45, one thread):

| Deck | Operating point | CPU (s) |
|---|---|---|
| the fallback as it failed | dynamic gmin, true gmin and source stepping failed | 49.3 |
| the same with the ring node held low dropped | source stepping found it | 61.2 |
| the same with only vctl, vint and n1 held, none of the carried nodes | source stepping found it | 51.4 |
| the same with gear integration | all three failed | 49.8 |
| the same with `rshunt=1e12` (1 Tohm from every node to ground) | found directly, no stepping | 43.5 |

The carried initial conditions together with the held ring node leave a start that no stepping reached, while the shunt gives every node a path to ground and the Newton iteration converged at once. Which of the carried nodes matters was not searched.

## Fix

The warm start's fallback deck adds `rshunt=1e12`. Over the warm start's 37 ns it draws about a picoampere from each node, far below every current of the loop; the runs that follow from the warm start's state do not carry it. At typ the loop bench then ran through (`signoff sim signoff/enaclk.toml loop --corner typ -j 1` with the change, 553 s of CPU): locked = 1, the ring 0.0073% below the stand-in's curve, a gain scale of 0.992 (loop_gain_match 0.81%), the model run on to 14.8 ps with a spread of 5.9 ps.
