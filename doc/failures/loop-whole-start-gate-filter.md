# Whole loop started from a still ring: the fixed sources' gate held low

The whole transistor runs of the second cut (`make loop-whole`, 2.5 µs from the preset with a 1 ns step) did not lock when they were recorded at the design review. The phase error swung from the step to -1.8 to -2.6 ns within 0.5 µs while vctl rose 9 to 13 mV above the preset, and it ended at -177 ps at typ on the schematic. The ring in the whole loop therefore ran about 1.3 to 2% off the curve that the loop bench measures, while the two-run's transistor run, which starts from the settling run's state, showed no such offset. Those runs were not repeated here.

## Runs

Each run below is the whole run's own deck at typ on the schematic (revision e1f9006, band 3, vctl and vint preset to 0.4499 V, where the loop bench's curve crosses 1000 MHz) with the PFD held clear for the whole run, so vctl stays at the preset. The frequency is ck's mean over 20 to 120 ns. Only the start differs. The run folders were not kept, so the figures below could not be read again for this note. The first two starts were run again on the merged extraction (below), and the first also on the schematic of that revision.

| Start | ck (MHz) | off the curve | icf (V) | icore (V) | plate of bit 3 on n3 (V) | CPU (s) |
|---|---|---|---|---|---|---|
| the whole run's start, every ring node from the operating point | 1014.99 | +1.50% | 0.6333 | 0.6443 | 0.12 to 0.15 | 376 |
| one ring node held low at the operating point, as in the vco bench and the warm start | 1000.02 | +0.002% | 0.6451 | 0.6444 | 0.418 | 468 |
| the same, with icf held at 0.6333 V at the operating point | 1015.54 | +1.55% | 0.6340 | 0.6444 | 0.42 | 197 |

The first run was continued to 300 ns. From 70 ns on, ck stayed within 0.002% while icf rose by 0.1 mV, about what a 16 µs recovery from 11 mV gives. The ring's own curve point at 0.4499 V (the vco bench's deck, 35 ns) had icf at 0.6451 V and icore at 0.6447 V.

The whole run's start was run again at revision da947e8 at typ (band 2, vctl and vint at 0.4181 V, the preset of the merged extraction), in the same deck with the PFD held clear for 160 ns. The frequency is clk_out's mean over 100 to 160 ns and icf its mean over the same window.

| Start | Netlist | ck (MHz) | off N·f_ref | icf (V) | CPU (s) |
|---|---|---|---|---|---|
| every ring node from the operating point | merged extraction | 1014.01 | +1.40% | 0.6332 | 205 |
| one ring node held low (the probe run of `make loop-whole CORNER=typ`) | merged extraction | 1000.09 | +0.009% | not saved | part of the whole run |
| every ring node from the operating point | schematic | 1475.60 | | 0.6331 | 228 |

In the first row icf fell from 0.6447 V at the operating point to 0.6331 V by 10 ns, while vring fell from 1.113 V to 0.863 V, and icf stayed within 0.2 mV of that level up to 160 ns. At the operating point the fixed sources' source node fsrc sat at 1.147 V, 34 mV above vring. The schematic run gave the same fall of icf. Band 2 runs far faster on the schematic than on the extraction at this vctl, so the schematic row has no figure against N·f_ref.

## Cause

At the operating point of the whole run the ring is still, at its metastable point with every node near mid-rail. It then draws little current, so vring sits at 1.11 V against 0.86 to 0.87 V running, and the fixed sources (xmf0 to xmf2) are in triode with about 35 mV across them. Their gate charge then depends on vring. The ring starts a few nanoseconds into the run, vring falls by about 0.24 V, and the charge pulled through the sources' gates takes icf about 11.5 mV low. icf sits behind 0.8 MΩ and 20 pF, so it recovers with a time constant of 16 µs, and the fixed current stays too high for the whole run. The loop's long tail in the whole runs fits a vctl that follows icf's slow recovery, but no whole run with the old start was run on here to show it.

The vco bench and the two-run's warm start both hold one ring node low at the operating point, so the ring runs from the first step. With icf held at the whole run's level, the start with a ring node held low ran as fast as the still start (row 3 of the first table), so icf explains most of the offset. Rows 2 and 3 give 1.40 MHz per mV of icf. Scaled by it, the first row is still 0.15% slower than icf alone would make it. The rest is in the other start states, most likely the off banks' bottom plates, which take their mean from the node levels at the operating point (case_bank_float in the open list).

The other slow nodes were read at the whole run's operating point in the first investigation and not varied one at a time. The ring's bypass pulse was off (dly at 1.200 V, on at 1.164 V, byp at 0 V) and stayed off, the bias block's filtered gate was within 0.3 mV of its diode, and vctl held at 0.44990 V in every run. byp stayed below 0.3 mV in the still start on the merged extraction and in the start-order run below.

## The chip's start

The chip cannot start as the old whole run did. The ring has no enable, so it runs whenever the bias block sinks icore, and a three-stage ring is held at its metastable point only by the exact symmetry of a simulator's operating point. The only way the logic stops the ring is the bias block's enable. While it is low, icore carries no current, on is held low, onb clears dly and byp is low. When the enable rises again, byp rises as soon as icore conducts and stays high until dly has charged, so the filter resistor is shorted through the ring's start exactly as at power-up. This was read from the ring's netlist and the sequencer in the plan, and a disable and enable of the bias was not simulated.

After the bypass pulse, vring still steps with the ring running. The search runs at the window's fast end, where the pre-charge holds vctl, and the middle tap is then connected for 4 cycles before the release. That order was run by hand at revision da947e8: at typ on the schematic (band 2, 841 s of CPU) and at slow on the merged extraction (band 0, 575 s), each from the whole run's deck with ring node n1 held low at the operating point, pre and freeze high from 0 to 380 ns, mid from 300 to 380 ns and the PFD held clear, 700 ns long. Every figure is a mean over the window.

| Corner, window | vctl (V) | vring (V) | fsrc less vring (V) | icf (V) | ck (MHz) |
|---|---|---|---|---|---|
| typ, 200 to 300 ns, pre-charged to the fast end | 0.2495 | 0.9313 | 0.185 | 0.64513 | 1798.73 |
| typ, 600 to 700 ns, after the middle tap | 0.4953 | 0.8448 | 0.271 | 0.64460 | 1290.67 |
| slow, 200 to 300 ns, pre-charged to the fast end | 0.2382 | 0.9216 | 0.131 | 0.58292 | none |
| slow, 600 to 700 ns, after the middle tap | 0.4653 | 0.8480 | 0.201 | 0.58156 | 1025.9 (from fb) |

With the sources in saturation, the 86 mV fall of vring at typ moved icf by 0.53 mV, and the 74 mV fall at slow by 1.36 mV, against 11.5 mV for the 0.24 V fall from a still ring. Taking the 1.40 MHz per mV of icf from the first table (typ, band 3 near 1 GHz), these are offsets of about 0.07% (typ) and 0.2% (slow) of the ring's frequency at the release. Both are estimates, since the sensitivity was not measured at these bands or at slow. The offset decays with icf's 16 µs, and it is a tenth or less of the still start's, from which the extracted loop at typ still locked by 6 µs in the review's run. No closed run was made from this start order, and slow_cold was not run.

At slow, fb had no edge from 18 ns to 321 ns, that is while the pre-charge held vctl at its fast-end tap (0.2375 V at 1.14 V) in band 0, and clk_out stayed low to the end of the run although fb ran again from 321 ns on. The ring's nodes were not saved, so whether the ring or only its output path stopped was not seen. This is the output path's lack of speed at band 0's fast end in the open list (vco_headroom and vco_output_wiring), met here at slow without the cold end.

The ring's circuit was not changed here. The mend for the step of vring at the release would be in the ring: the bypass switch (xmbp) closed again for a short time after pre falls, for example from a pulse on the release of pre, so that icf settles on icore after the last step of vring. The sources' headroom at the window's fast end (131 mV at slow on the extraction) is the other lever.

## Fix

The whole run now starts the ring as the vco bench and the warm start do, with one ring node held low at the operating point, and otherwise from the preset band, vctl and vint. It also prints the ring's frequency against N·f_ref from fb's edges over 100 to 160 ns of its probe run, where the PFD is still held clear (`ring_preset_offset_pct`).

## Whole runs after the fix

`make loop-whole CORNER=typ` and `CORNER=slow` at revision da947e8 were run at the same time on two cores, and `CORNER=fast` afterwards at 6e57279, whose code is the same, all on the merged extraction.

| Figure | typ | slow | fast |
|---|---|---|---|
| chosen band | 2 | 0 | 5 |
| preset vctl (V) | 0.4181 | 0.4810 | 0.4135 |
| Kvco at the lock point (MHz/V) | -1479.7 | -1594.9 | -1286.5 |
| ring_preset_offset_pct | 0.008 | -0.027 | 0.019 |
| phase error at the step (ps) | 999.8 | 1000.6 | 1000.0 |
| vctl's highest point above the preset (mV) | 0.86 | 0.75 | 1.25 |
| phase error at the last reference edge (ps) | -28.33 | -56.12 | -23.65 |
| largest error, last 16 cycles (ps) | 35.61 | 63.33 | 25.05 |
| spread of the error, last 16 cycles (ps) | 7.28 | 7.21 | 1.40 |
| fout, last 16 cycles (MHz) | 999.9794 | 999.9792 | 999.9965 |
| spur (dBc) | -63.42 | -62.56 | -66.20 |
| locked | 1 | 1 | 1 |
| CPU of the closed run (s) | 2340 | 2301 | 2776 |
| user CPU of the make target (s) | 2572 | 2672 | 3072 |

All three lock. At typ the error was 87 ps at 0.32 µs, undershot to -109 ps at 0.70 µs and decayed to -28 ps at the last reference edge. At slow it undershot to -98 ps at 0.90 µs and ended at -57 ps. vctl no longer rises 9 to 13 mV above the preset.

The two-run (`python3 benches/loop.py --corner typ` and `--corner slow` with the merged extraction as ENACLK_CELLS, same revision) gives the ring's frequency in its warm start, from the settling run's state, with the PFD held clear. Over the warm start's last 12 ns (25 to 37 ns), ck read 999.972 MHz (-0.003%) at typ and 1000.055 MHz (+0.006%) at slow, at vctl within 0.07 mV of the preset. Against ring_preset_offset_pct the whole run and the two-run agree within 0.011% at typ and 0.033% at slow. Over the same 25 to 37 ns of the whole run's probe, where the ring is still settling from its start, clk_out read +0.037% at typ and +0.054% at slow, still within 0.05% of the warm start. The same two-runs gave locked = 0 at both corners, because their transistor runs' departure from the model predicts settled errors of 102.0 ps (typ) and 142.4 ps (slow) against the 100 ps limit.
