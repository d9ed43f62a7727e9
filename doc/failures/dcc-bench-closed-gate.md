# dcc: short bench run started with the gate closed

The short dcc testbench run starts the corrector from the settled nodes of a full run, with avg and sf raised by a share that makes up for the time before sense follows the ring. In the CI rehearsal on the present circuit that share (3.3% at 1000 MHz, 9% at 500 MHz) no longer held the corrector. At the typical corner and 1000 MHz, vc fell from 0.584 V to 0.49 V within the first 6 ns, the duty of the first 8 periods was 53.6%, and the duty came within 0.05% of its final value only after some 50 periods. The run still passed its settled check, because the 88 periods left enough time for the tail.

The gate's operating point is closed. Its first flop holds en, but the second flop and the latch come out low, so clk_out stayed low until the synchroniser had seen two ring edges, about 2.4 ns at 1000 MHz. The share was far too small to make up for that gap with the 7 ns average.

The gate's flops, latch and idle detectors now start at the levels of an open gate, so clk_out follows from the ring's second pulse, and the share was fitted again on 40-period runs at the typical corner (15.5% at 1000 MHz, 18% at 500 MHz). A 40-period run at typ and 1000 MHz then read 49.995% against 49.98% from the former 88 periods, with the duty within 0.05% of its final value after about 20 periods. The length of the short run is now set by the mismatch samples, which start off their own settled points. Sample 4 (vc 0.1 V above the typical start) read 50.35% after 80 periods at 1000 MHz, as the former start did after 88, against 50.27% after 160 periods. The run is 80 periods at 1000 MHz and stays at 64 periods at 500 MHz, where that sample moved by 0.197% between the last two windows after 56 periods.
