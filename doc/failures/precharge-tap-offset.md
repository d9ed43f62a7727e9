# Pre-charge: fast-end tap low by 6 mV

The first run of benches/precharge.sp at the typ corner settled vctl and vint at 0.244 V instead of 0.250 V. The PMOS switch at the top of the drive divider (40 um) measured about 52 ohm in series with the 1.5 kohm string, where 15 ohm had been assumed. The switch was widened to 80 um and the top resistor shortened by the remaining switch resistance. The same deck now gives 0.2500 V at typ.
