# Layout: first drawing broke five rules of the kit's deck

The first run of `layout/vco.py` gave five kinds of DRC errors. The kit's PMOS PCell draws its own pSD
0.18 µm beyond the active area, so neighbouring PMOS devices 0.6 µm apart left pSD gaps of 0.24 µm against
pSD.b's 0.31 µm (28 errors). On the multi-finger switches the gate contacts sat on each finger's centre
while the poly bar ended at the outer fingers' edges, so the outer contacts lay partly off the poly (Cnt.g,
18 errors). One ntap served about 100 µm of PMOS, far beyond the 20 µm of LU.a (41 errors). The TopMetal1
tab that brings a capacitor's top plate down was placed from the nominal 0.09 µm inset, which the cmim PCell
does not keep for every size, so a 1.55 µm wide step appeared (TM1.a, 8 errors). A port label box 1 µm long sat
on a track shorter than that (Pin.f_M4, 1 error).

The script now draws one pSD over each run of PMOS devices, extends the poly bar 0.15 µm beyond the outer
contacts, puts a tap in each row at least every 16 µm and at the end of each group, aligns the tab to the
plate that the PCell reports, and shortens a label box to its track. Later, with the channel moved closer
to the rows, a short Metal3 column broke M3.d's 0.144 µm², so every column is now at least 0.6 µm long.
