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

## The shunted deck at fast

The clean-clone CI run of revision 8a6ade4 on 2 cores stopped at fast in the same place. Both decks failed,
the shunted one with dynamic gmin, true gmin and source stepping after a direct solution that ended on NaN
at ref_pad. Hand runs of that run's decks (`option` line as given, besides `method=trap`):

| Options | Operating point | CPU (s) |
|---|---|---|
| `gminsteps=0` (the first deck) | source stepping failed | 33.5 |
| `rshunt=1e12` (the shunted deck) | all three steppings failed | 70.9 |
| `gminsteps=0`, the ring of revision a92e1a5, before its tie strip | source stepping failed | 47.4 |
| `gminsteps=0` with `itl1=500`, `srcsteps=100`, `gmin=1e-10`, `pivtol=1e-10`, `pivrel=1e-2` or `klu` | source stepping failed | 19.6 to 49.6 |
| `rshunt=1e12` with `itl1=500`, or with `gminsteps=0 itl1=500 srcsteps=100`, or with `gminsteps=0 klu` | failed | 21.9 to 96.8 |
| `itl1=1000` | all three steppings failed | 152.5 |
| `rshunt=1e10` | source stepping failed, stopped by hand in the transient's operating point | |
| `gminsteps=0`, the ring node held low dropped | source stepping found it | 76.9 |
| `rshunt=1e12 noopiter` | dynamic gmin stepping found it | 85.9 |

With `noopiter` ngspice begins with gmin stepping instead of a direct solution. Here the direct solution
ended on NaN and every stepping after it failed, while the same dynamic gmin stepping from the initial
conditions found the point. The shunted deck now carries `noopiter`. At typ, where the same
CI run also took the shunted deck, the change gave the same warm start: fb's edge within 2 fs, the last ck
edge within 2.3 ps and vctl within 1 nV at the end (78.2 s of CPU).
