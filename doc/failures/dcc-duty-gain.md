# dcc: output duty moved twice as far as the input duty

The first closed-loop run of the testbench at 1 GHz with 54% input duty (typical corner) settled at 52.6% with the integrator at the top of its range, although the open-loop trim sweep at 50% input had shown more than 5% of downward trim. The same sweep at 54% input showed why: with a 2.4 µm pull-up the trim node still ramped when the next edge arrived, so the level it started each phase from depended on the input duty, and the output duty moved about 2% for every 1% of input duty. The pull-up was widened to 5 µm so that the fixed rising edge completes in every phase, and the slicing inverter and trimmed pull-down were re-centred (0.9/0.9 µm and 2.2 µm). The sweep then showed a gain near 1.3 at 1 GHz and 1.0 at 500 MHz, and 50% reachable at 46% and 54% input at all three corners.
