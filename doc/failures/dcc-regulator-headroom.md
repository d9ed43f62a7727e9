# dcc: regulator input pair out of saturation

The first regulator for the corrector's local supply was a five-transistor amplifier, an NMOS pair with a PMOS mirror load, driving a PMOS pass device. In a bench of the regulator alone at the slow corner (vring from a source, load from a current source) it held vreg within 0.4 mV of vring at 0.80 V, but with vring at 0.85 V vreg settled 81 mV high and the amplifier's output stayed at 0.65 V whatever the error. The mirror's diode put the input pair's drains at about vdd - 0.6 V, so at 1.14 V and 125 °C the pair left saturation once vring passed about 0.85 V, and the ring's virtual supply reaches 0.85 V at band 0 at the window's fast end.

The amplifier was made a folded cascode. The pair's drains now sit about 0.27 V under vdd at slow (0.87 V), so the pair stays saturated with vring up to 1 V. The same bench then held vreg 12 to 17 mV above vring at every corner, with vring at 0.80 and 0.95 V and a load of 40 to 70 µA.
