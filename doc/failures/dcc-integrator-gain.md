# dcc: integrator gain too low

In the testbench at the typical corner the settled duty at 1 GHz was 50.3%, 50.8% and 51.2% for 46%, 50% and 54% input duty, so the error grew with the control voltage that the loop needed. A DC sweep of the integrator alone (sense driven from a DC source, clock stopped) gave a gain of about 24 from sense to vc. Its PMOS diode load (2 µm wide, 2 µm and then 4 µm long) needed about 0.8 V of source-gate voltage, which left the drain of the input device 0.11 V above the tail node, at the edge of saturation.

The loads were changed to 8 µm by 2 µm, which put the diode node at 0.70 V. The same sweep then gave a gain of about 26 and an input offset of -8 mV at vc = 0.5 V, so the gain is still limited and the settled duty still moves with the input duty. A folded or two-stage integrator is the next step.

The same runs showed a second error that the integrator cannot see. The loop sets the mean of sense to half the supply, but the duty is judged at the half-supply crossing, and with the bench's buffer into 250 fF the two differed by 1.0% at 1 GHz (sense mean 50.7%, crossing duty 51.7%).
