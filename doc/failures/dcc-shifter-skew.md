# dcc: level shifter added a fixed duty offset

The first level shifter took the trim node on one side and its vring inverter on the other. In the open-loop sweep at 1 GHz (band 2, typical corner) its rising output followed one more stage than its falling output, and the restore chain took about 110 ps more for the fixed edge than for the trimmed one. The whole trim range sat between 25% and 45% duty, so the loop could not reach 50%. The shifter is now driven by the sliced node b and its complement c, so both output edges pass exactly two steps, and the slicing inverter has a low threshold (0.6 µm pull-up, 1.2 µm pull-down), which delays the trimmed edge in proportion to the ramp and so to the period.

A second, smaller skew came from the input stage on vring, whose output rose in 85 ps and fell in 33 ps. That fixed 50 ps did not scale with the period and put the centre of the trim range 4% higher at 1 GHz than at 500 MHz. Widening the pull-up to 3.6 µm and narrowing the pull-down to 0.8 µm brought the two edges to 49 and 61 ps, and in that sweep the slow ends of the two ranges came within 0.1% of each other.
