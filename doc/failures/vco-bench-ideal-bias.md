# Tuning curves taken with ideal bias currents

The vco bench fed the ring's icore and the corrector's idcc from ideal current sinks of 50 µA and 10 µA, where the loop takes both from the bias block. The band search and the loop's preset come from these curves, so any difference between the ideal currents and the bias block's would show up as a frequency error at the start of the loop.

The bench now instantiates the bias block, enabled through a kit buffer, with the pump's bias input copied as the termination of ipump. The supply is steady from the operating point, and one ring node starts low so that the ring starts at once. The change moved band 8 at typ from 683.3 to 684.1 MHz, band 0 at slow from 1340.1 to 1353.9 MHz and band 5 at fast from 1167.3 to 1180.2 MHz, all at the window's fast end, so the ideal currents were within about 1% of the bias block's.
