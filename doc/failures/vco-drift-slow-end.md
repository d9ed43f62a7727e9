# vco: drift at the window's slow end set by the tuned current

The ring's end-to-end drift f(-40 °C)/f(125 °C) at band 8 (`make ring-drift`, schematic) was 0.918 to 0.949 at the window's fast end and 0.719 to 0.741 at its slow end, against the plan's 1.08 either way. The slow end was expected to follow the fixed current, and so icore, whose share of rising and falling currents in the bias block could be changed to give it the missing temperature coefficient.

## Cause

Most of the slow end's drift comes from the tuned current, not from icore. On the circuits of revision a5bf7c0 at the slow corner (1.14 V), the window's slow end is vctl = 0.69 V, where the control PMOS xmt is close to its threshold. With vring held at 0.80 V on the noise bench's static deck, the current into vring there was 91 µA at 125 °C and 78 µA at -40 °C, and with the tuned path turned off (vctl at vdd) it was 55 µA and 69 µA. The tuned current at the slow end is therefore about 36 µA hot and 9 µA cold, while the fixed current already rises by a quarter from hot to cold.

The third jitter attempt made this worse. Its fixed sources are degenerated and 2 µm long, and a degenerated mirror passes only part of a change in icore to vring. `make ring-drift` on revision f488960 gave 0.925 to 0.940 at the fast end and 0.674 to 0.714 at the slow end (D_fast 1.081, D_slow 1.483, the search condition for a part calibrated hot 1.118 against 1). The run took 339 s of CPU.

## Attempts

Each figure below is the drift at the slow corner only, at band 8, from the vco bench's curves at -40 °C and 125 °C (schematic, scratch copies of the circuits).

| Version | icore cold/hot, slow (bias bench deck) | fast end | middle | slow end |
|---|---|---|---|---|
| revision f488960 | 1.03 | 0.925 | 0.805 | 0.674 |
| the same with the bias block's rising share removed (xmn3 out, xr2 0.5 µm x 52.9 µm) | 1.38 | 0.951 | 0.852 | 0.753 |
| revision f488960 with undegenerated fixed sources of 32 µm / 2 µm on icf | 1.03 | 0.966 | 0.877 | 0.803 |

Removing the rising share made icore, ipump and idcc 1.38 to 1.42 times larger at -40 °C than at 125 °C at every corner, yet it moved the slow end only from 0.674 to 0.753, and it would change the pump's and the dcc's currents by as much. It was not kept. The undegenerated long fixed sources recover the slow end best, but they raise the bias line of the jitter estimate from 5.9 ps to about 7.0 ps at slow (the noise bench's static deck scaled through the model's slow parameter file), which would put the jitter row over 12 ps at slow. They were not kept either.

## Status

The drift is not brought to 1.08. At revision f488960 the model bench still loses no lock point of a part calibrated at the other temperature end (cross_lock_lost 0 at typ and slow). Reaching 1.08 at the slow end needs about 1.3 times more ring current at -40 °C than at 125 °C there, and most of the shortfall is the tuned current near the control PMOS's threshold. A slow end of the window further from that threshold, or a tuned path whose current at the slow end does not depend on the PMOS threshold, would address the cause.
