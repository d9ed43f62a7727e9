# vco: control PMOS in triode when it fed vring directly

The first cut took the tuned current straight from the control PMOS (gate at vctl, source on Rs) into vring. In the development tuning run at typ (bands 0 and 15, five control points), band 0 moved only from 916 MHz to 882 MHz across the whole control window, so s was 0.96 instead of at most 0.60.

The ring needs 0.8 V to 1.0 V on vring at these frequencies, while the control gate sits at 0.25 V at the fast end of the window. The control PMOS was therefore in triode, and its current followed vdd - vring over Rs rather than vctl.

The control PMOS now works into an NMOS diode at about 0.4 V, and its current returns to vring through an NMOS mirror (x2) and a PMOS mirror (x6.5). The PMOS stays saturated over the window, and dI/dvctl is close to 6.5·2/Rs.
