# Noise sources of the loop

ngspice has no periodic noise analysis, and its devices are silent in a transient. The loop's random jitter is therefore an estimate. The noise bench (`benches/noise.py`) measures how each part of the IP converts device noise into a disturbance of the loop, takes the device noise from `.noise` at the relevant bias points, and writes one table of `noise` records a source for the model's parameter file. The model refers every source to the output through its own loop transfer and integrates it from 10 kHz to 25 MHz. Every figure is taken on the schematic at the lock point that the bench is given (band and vctl), with the corner's header.

Densities are one-sided and are given at 16 frequencies from 1 kHz to 100 MHz, three a decade.

| Source | Kind | Unit | What it holds |
|---|---|---|---|
| ring | freq | Hz²/Hz | the ring's own stages, free-running |
| rs | freq | Hz²/Hz | the rppd Rs and the control PMOS of the tuned path |
| bias | freq | Hz²/Hz | the bias block and every mirror into vring |
| r1 | series | V²/Hz | thermal noise of the filter resistor |
| pump | current | A²/Hz | the pump's output current noise, averaged over the reference period |
| refbuf | timing | s²/Hz | edge time of the reference input buffer |
| divider | timing | s²/Hz | edge time of fb |

## Ring

The ring's impulse sensitivity is measured with charge kicks in one transient of the ring at the lock point, with the bias block, the corrector in reset at its mid-range preset and the loads of the vco bench. After 40 settling cycles (with 15 the larger gates of the tuned mirror were still settling, a drift of 560 kHz at slow), 12 kicks of 1 fC (a 10 ps pulse) go into each ring node (n1, n2, n3) and then into vring, two cycles apart, each a further 1/12 of a period into the cycle. One least-squares fit of every rising edge of ck, a line with a step at each kick, gives the phase step of each kick. The first edge after a kick is left out while the ring's amplitude recovers. The sensitivity s is the output phase step per charge (rad/C), and its phase is counted from the rising edge of ck. The transient uses trap integration with 100 steps a cycle, and a short run first sets the period.

The noise current into each ring node is taken from `.noise` at 24 bias points evenly spread over one clean cycle of the same transient. At each point the three ring nodes and vring are held by sources at their transient values, and the noise of the current in each node's source is broken down by device. White noise is a device's noise at 1 GHz less its flicker part. A device whose channel runs from vring to the node takes its noise current out of vring, so its sensitivity is that of the node less that of vring. Without this, the slow noise of the pull-ups would be counted as if vring were an ideal supply, while in the ring vring is fed by current sources. The ring's frequency noise is

    S_f(f) = sum over devices of [ mean(s² W) + mean(s √F(f))² ] / (2π)²

where W is the device's white density and F its flicker density at each bias point, and the means run over the cycle. Flicker counts through the mean of s times its amplitude because a device's slow noise keeps its sign over the cycle, while different devices are independent. The result is the frequency noise of the free-running ring, which the model shapes by the loop's error transfer.

## Rs, bias and mirrors

The ring's speed follows the current into vring. Its gain df/dI is measured in the same transient by a 2 µA step into vring after the kicks, from the frequency 5 to 13 cycles after the step against the frequency during the kicks. The mean of vring's kick sensitivity over 2π gives the same gain and is printed beside it as a check. The noise of the current into vring comes from `.noise` with vring held at its mean over the cycle and vctl at the lock point. The devices are split into the Rs path (xrs and xmt of the vco), the bias block with every other mirror of the vco that feeds vring (fixed source, icore termination, tuned mirror), and the ring's own stages, which are counted in the ring source. Each group becomes frequency noise as (df/dI)² times its current density.

## Filter resistor

R1 is measured at the corner with 10 mV across the filter's resistor at the lock point, and the record is 4kTR1 at the corner's temperature. R1 carries no DC current in lock, so its flicker noise is left out.

## Pump

The pump is biased by the bias block with up and dn both asserted and vctl held at the lock point, as it is during the PFD's reset pulse in lock. The noise of the current into vctl is broken down into white and flicker parts. The PFD's reset width at zero error is measured with ref and fb from equal sources (100 ps edges, 200 Ω, a kit buffer each) into the PFD loaded by the pump. The duty d is this width times f_ref. The pump conducts only for that share of each period, so the record is d times the white part plus d² times the flicker part.

## Reference buffer and divider

Edge-time noise is the output noise at the switching point over the slew rate of the output edge. The switching point is found by a DC sweep of the stage's input until its output is at vdd/2, and `.noise` is taken there, both at the output and referred to the input. At the switching point a kit buffer has a static gain of several hundred, while a real edge passes through it in a few tens of picoseconds and sees only its own large-signal gain, the ratio of output to input slew. The output density is therefore capped at the input-referred density times that edge gain squared. Without the cap the reference buffer's edge noise came out near 2 ps rms, an artefact of the static gain.

The reference buffer is the kit's sg13g2_buf_2 fed through 200 Ω from the pad source, with the PFD and the logic's buffer as its load. Its slew rates come from the same zero-error transient as the reset width.

For the divider, the inverter that drives fb is held at its switching point through its input, with the rest of the divider in reset, and loaded by the PFD's fb input and the logic's buffer. The slew rates of fb and of its driver come from a short transient of the divider at M = 5 with a 1 GHz clock (40 ps edges, 200 Ω and a kit buffer). The fb edge passes seven stages from ck, and each is taken to be as noisy as the output stage, so the record is seven times the output stage's density.

Both stages act once a reference period, so their edge times are a sampled sequence. The density at the output's own frequencies is kept, and the noise above f_ref/2 folds into a white floor of (2/f_ref) times its integral.

## What is left out

- The ISF and the noise currents are taken for the ring alone. Noise of the corrector, the output comparators and the divider does not enter the ring's nodes in this estimate.
- The bias points come from one cycle, and correlations between nodes through shared devices are not kept.
- The divider's record scales its output stage by the number of stages, and the noise of its clocked stages is not simulated on its own.
- The PFD's own timing noise, the supply and the kit buffers between the logic and the blocks are not counted.
- The reference source ahead of the 200 Ω is ideal.
