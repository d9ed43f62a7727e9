# dcc: trim node too slow to swing at 1 GHz

In the open-loop trim sweep of the first sizing (1 GHz, band 2, typical corner), the trim node only swung from 0.15 V to 0.8 V and the level shifter never flipped, so sense stayed low at every control voltage. The pull-up of the trim stage was 0.3 µm wide and the node carries about 13 fF of its own before any band unit, so each edge took longer than half a period. The trim stage was widened (pull-up 2.4 µm, fixed pull-down 0.65 µm, trimmed pair 1.3 µm) and its input stage strengthened, after which the node swings rail to rail at 1 GHz across the whole control range.

A later attempt to widen the trim range with a 0.5 µm fixed pull-down failed the same way at the slow end: at a control voltage of 0.2 V the falling edge did not finish within the low phase at 1 GHz and the output stopped. The fixed pull-down was set back to 0.65 µm, which bounds the slowest edge.
