# Linear loop without the divider's delay

The model's linear loop took the open-loop gain as Icp·P·|Kvco|·V·Z/(s·N), with the pump's tail P and the ring's lag V but no delay between the ring and the PFD. The divider puts 0.88 to 1.24 ns between the ck edge that ends a count and the fb edge (fast to slow, model bench), which costs 360·fc·td degrees of phase margin at the crossover fc. At 1 to 2 MHz that is under a degree, but it raises the closed loop's peak and with it the -3 dB bandwidth. On the committed slow parameters bw_max rose from 1.954 to 1.985 MHz and bw_min from 1.511 to 1.530 MHz once the delay was in the loop.

The delay also changes with the modulus, while the model bench measured it at M = 10 alone.

## Fix

The open loop carries exp(−s·td), with td the divider delay of modulus N/2, and the transfer from the reference to the output is taken as the forward path over 1 + L, since the delay sits in the feedback path only. The model bench measures the delay at every modulus from 5 to 10 with ck at 2·M·fref, and at M = 10 also at a slower ck to tell which ck edge moves fb. The other moduli take that edge and the delay nearest M = 10's, which must lie within a quarter of their ck period. A unit test checks the loss of 360·fc·td degrees at the crossover.
