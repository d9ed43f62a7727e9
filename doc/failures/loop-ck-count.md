# ck count per reference cycle read 21 after the phase step

The transistor run must show N ck cycles per reference cycle. The first count took the rising ck edges between consecutive reference edges, and it gave 21 in the first cycle after the 1 ns step at typ and 20 in the other nine. In that cycle the pump drives the ring to about 1005 MHz to remove the error, so a window of exactly one reference period holds 20.1 ck periods, and whether it catches 20 or 21 edges depends only on where the edges fall.

The count is now taken between consecutive fb edges, which is what the divider sets, and it reads 20 in every cycle of the same run. A lost or extra ck edge still shows in the cycle where it happens.
