# Bandwidth judged only where the corner's own search locks

The model judged bandwidth, peaking and jitter at the lock points that a search on the corner's own curves leaves. A part is calibrated at whatever temperature it starts at and then runs across the whole range, so it also runs at every lock point that a search at the other end of the range leaves, taken on the corner's curves. Those lock points lie further along the control window. At slow the ring runs 8.0 to 8.6% slower at the window's fast end at -40 °C than at 125 °C, so a part calibrated cold picks a band that is too fast once it is hot and locks at 0.51 to 0.55 V, where Kvco is larger.

The model bench now measures, at the corner's process and supply, the fast end at the other temperature end of every band that a search visits, runs the logic's search on them for every N with one count either way, and judges the union of the resulting lock points and the corner's own (model manual, section Linear loop). Figures of this bench on the schematic:

| Figure | slow | typ |
|---|---|---|
| searches | -40 °C | -40 and 125 °C |
| fast ends measured there | 11 | 13 and 13 |
| their ratio to the corner's own | 0.914 to 0.920 | 0.977 to 0.981 and 1.049 to 1.055 |
| lock points left only by those searches | 5 | 2 |
| lost locks | 0 | 0 |
| bw_max, own search only (MHz) | 1.998 | 1.719 |
| bw_max, with those searches (MHz) | 2.268 (band 1, N = 18, 0.5506 V, calibrated at -40 °C) | 1.719 |
| bw_min, with those searches (MHz) | 1.519 | 1.405 (band 8, N = 14, 0.3517 V, calibrated at 125 °C) |

At slow a part calibrated cold misses the 2 MHz bandwidth limit at five lock points (2.13 to 2.27 MHz at N = 10 to 18), so bandwidth_high fails there. The loop gain still follows the ring's k, which is larger at the window's slow end. The fix belongs to the ring's second cut, which takes Icp as a fixed fraction of the ring's total current so that the bandwidth no longer moves with k, or brings the drift back so that a search at the other end leaves the same bands.
