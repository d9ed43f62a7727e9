# vco: slicing ck at the crossing of two ring nodes

An output comparator that compared ring nodes n1 and n2 gave ck a duty cycle of 60% for band 0 at the fast end of the control window, in the development duty run at the slow corner. In a current-starved ring the next stage switches only once its input is near the top of its swing, so n1 and n2 cross at about 0.77 V on one edge and at 0.10 V on the other. The PMOS input pair was nearly off at the upper crossing, and its delay there was twice that at the lower one.

The comparators now compare a slicer output of n1 with a mid-swing reference, a replica of a ring stage on vring with its input tied to its output, so both edges are decided at the same common-mode level.
