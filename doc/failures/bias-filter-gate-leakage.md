# Gate leakage offset in the bias output filter

The first filter resistor was a 0.5/80 µm NMOS in triode with its gate at en. Its gate tunnelling current flowed out through the channel, and a check of the filter at typ, slow and fast showed the output gates 1.0, 0.6 and 2.1 mV above the mirror diode, which raised icore by up to 2% and changed its temperature ratio at typ from 0.986 to 1.019. A 0.15/24 µm device of the same resistance has about a tenth of the gate area.

When the output mirrors were later moved to strong inversion, the output gates rose to about 0.5 V, where the NMOS filter capacitor leaks 4.2 pA/µm² against 0.37 pA/µm² at 0.28 V. The same check then showed the output gates 2.1 to 3.2 mV below the diode, and icore drifted by 1.4% for several microseconds after the bypass opened. The capacitor is now a PMOS with its well at vss, which leaks 0.18 pA/µm² and gives 3.7 fF/µm² at 0.5 V, and the offset is within 0.45 mV at every corner.
