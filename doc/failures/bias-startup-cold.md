# Bias start-up leg conducting when cold

In the first cut the start-up node was pulled up by a 0.3/10 µm PMOS and sensed by a 1/1 µm NMOS on the core's diode node. The temperature sweep of that cut (bias testbench, typ corner, -40 to 125 °C) left the start-up node at 0.29 V at -40 °C, so the kick device still fed current into the core and icore sat above its trend at the cold end. The pull-up was weakened to 0.15/20 µm and the sensing device made 2/0.5 µm. The start-up node now stays below 10 mV once the core runs, at every temperature.
