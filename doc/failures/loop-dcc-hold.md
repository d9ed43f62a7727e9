# Output never opened at the slow corner

In the whole-transistor loop at slow, clk_out stayed low for the whole run, although ck ran and the loop tracked the reference. The corrector's output ckc went high about 6 ns after the start and stayed there, so the gate's synchroniser never saw an edge and the gate never opened.

The loop bench held the corrector's hold input low from the start. The corrector senses its duty at clk_out, which is low while the gate is closed, so its integrator read 0% duty and drove the falling-edge delay to its end. At slow and 1 GHz that delay exceeds the low time of ck and the output stops. At typ the same run still gave edges, with the corrector at the end of its range.

The plan has the logic drive hold as the inverse of en, so the corrector only runs once the gate is open. The loop bench now does the same, and a 60 ns run at slow shows the first output pulse 1.6 ns after en. The corrector itself still has no guard against sensing a gated output; the logic's rule is what prevents it, and the logic's bench must check it.
