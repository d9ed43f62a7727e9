# Warm start left no fb edge at N = 10

The transistor run takes the reference's phase from the last fb edge of its warm start, which runs 37 ns with the PFD held clear. The edge was looked for in the warm start's later half only (18.5 ns to 37 ns). fb runs at 50 MHz at every modulus, so that window is shorter than one fb period and holds an edge only when the divider's phase puts one there. At N = 20 it always did. At N = 10 at slow (band 6, on the ring's merged extraction, signoff sim of the loop bench at revision 9283389) the divider's first fb edge came at 17.25 ns and the next would have come at 37.25 ns, so the bench stopped with no fb edge in the window.

The window now starts 1.25 reference periods before the warm start's end (12 ns), so it holds at least one fb edge at any modulus. Where the old window held an edge, the last edge and with it the run are unchanged. The same run at revision e8c4124 finished at both moduli.
