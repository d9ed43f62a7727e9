# Layout: the middle of the bias mirror lay beyond LU.b's reach

The bias mirror xmtn1 (w = 234 µm in 24 fingers, l = 1.5 µm) was drawn as one device 45.4 µm long in the
lower row, between two taps. The middle of its far side lay about 24 µm from the nearer tap (a one-off
KLayout check that grew the ties), against LU.b's 20 µm from any part of N+ active to a substrate tie. The
kit's KLayout deck, which signoff runs, passes a shape of N+ active that touches the grown ties anywhere,
so the drawing passed DRC with the error in it.

The script now works out how far each lower-row NMOS reaches from the taps on either side (`tie_reach`),
and where that is more than 20 µm, it draws a substrate-tie strip along the device's far side, joined in
Metal1 to those two taps. Only xmtn1 needs one. The placement, the routing channel and the bounding box
are unchanged. In the merged extraction only vss, tn, tns1 and tp changed, by 1.4 fF at most, and
range_high read 2099.6, 1320.1 and 1650.3 MHz at fast, slow and typ, as before (`signoff run
signoff/vco.toml` by hand, before and after).
