# Ring flicker counted with vring as an ideal supply

The first ring estimate held vring and the three ring nodes by sources at each bias point and weighted every device's noise current by the sensitivity of the node it enters. At typ (band 2, vctl 0.3904 V) this gave a ring frequency noise of 1.0e5 Hz²/Hz at 100 kHz and about 23 ps of the rough jitter, most of it the pull-ups' flicker. A pull-up's current comes out of vring, which the current sources feed, so a slow change in its drive mostly moves vring and not the frequency. Holding vring hid this.

The transient now kicks vring as well, and a device whose channel runs from vring to a ring node is weighted by the node's sensitivity less that of vring. The mean of vring's sensitivity over 2π agrees with the df/dI of the current step (3.30 against 3.46 MHz/µA at typ). The ring's frequency noise at 100 kHz fell to 5.8e3 Hz²/Hz, and its rough jitter share to about 6 ps.
