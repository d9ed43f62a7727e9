# Pre-charge: tap switches leaked 250 nA when fast and hot

The first divider was switched at the top and tied to vss at the bottom, so every tap sat at 0 V while idle. The open tap switches then had zero gate-source voltage and up to 0.8 V across them. At the slow corner this leaked 8.7 nA into vctl and vint (benches/precharge.sp), but the crossing run at fast transistors, 125 C and 1.14 V leaked 251 nA, mostly through the 24 um mid switch into vint. That is six times the 40 nA holdover budget.

The string now hangs from vdd and is switched at the bottom by a 40 um NMOS, which opens only after both tap switches are open. While idle the taps sit at vdd, so the vctl or vint side of each open switch is its source and its gate is 0.25 V or more below it. benches/precharge_cross.sp, run with fast transistors, now gives 0.75 nA at 125 C and 0.69 nA at 125 C and 1.14 V, and benches/precharge_leak.sp gives 0.03 nA or less at typ, slow and fast. The idle string draws 0.67 uA from vdd through the open bottom switch at the hot fast crossing.
