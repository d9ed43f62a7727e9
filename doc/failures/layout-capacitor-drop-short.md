# Layout: capacitor drops shorted the ring nodes

When the bank capacitors were split into a band over the upper row and a band under the lower row, LVS
found one net holding three capacitor top plates with ring gates and drains from two ring nodes. The
script placed the capacitors in order of their switches, alternating bands, and moved a lower-band
capacitor only away from the Metal5 drops of the upper-band capacitors placed before it. An upper-band
drop placed later could run down past its track onto a lower-band drop rising at the same x.

The upper band is now placed first and every lower-band capacitor is moved clear of all its drops.
