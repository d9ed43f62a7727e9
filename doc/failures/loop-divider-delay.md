# Divider delay read from the wrong ck edge

The loop bench fits the stand-in divider and the model with the transistor divider's delay from ck to fb. The first measurement ran ck at 1 GHz and took fb's rising edge less the latest rising ck edge before it, which gave 26.2 ps at typ and 239.4 ps at slow. Those figures are too short for a TSPC stage, a counter and an output inverter, and too far apart for one circuit.

With ck at 250 MHz and both ck edges counted, fb follows a falling ck edge by 528 ps at typ and 742 ps at slow, so the 1 GHz figures were these delays less half a ck period. The bench now measures at 250 MHz from the latest ck edge of either direction. Neither the settling run nor the model's step response depends on this constant, because each places its reference from the fb edge it produces, but the model's parameter file did carry the wrong value.
