# Layout: LVS refused the schematic's estimated wire loads

With the layout key set, LVS stopped before matching: "the schematic holds ideal elements, which can't be
drawn: cw0, cw1, cw2, cwire00, cplate00 and 22 more". These 27 capacitors are the estimated ring-node routes,
bank routes and bottom-plate parasitics of `circuits/vco.spice`, and the models configuration still
simulates that file as the ring's schematic.

`make gds` now writes the LVS view `build/lvs/vco.spice` from `circuits/vco.spice` with every capacitor
element dropped, and `signoff/vco.toml` matches the layout against it. The LVS view holds exactly the
devices that are simulated, since it is generated from the same file. The estimated loads stay in
`circuits/vco.spice` until the extraction replaces the schematic in the models configuration.

Both configurations now simulate the merged extraction of the drawing (`make pex`), so the estimated loads
have left `circuits/vco.spice` and LVS reads that file itself. The LVS view is gone.
