# Divider operating point for the switching-point noise

The divider's output inverter is held at its switching point through its input while the rest of the divider sits at DC. With ck low and rst released, the dynamic nodes of the /2 stage and the counter had no defined DC state. Dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point that had not finished after four minutes of CPU. The noise bench now holds rst asserted in that deck, which pulls every dynamic stage to its reset state, and the operating point converges in a few seconds.
