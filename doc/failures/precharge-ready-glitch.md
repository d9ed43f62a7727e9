# Pre-charge: false ready while the comparators power up

In the first run of benches/precharge.sp at the typ corner, ready went high for about 1 ns, 2 ns after pre was asserted, in the copy that starts with vctl at vdd. The window comparators are powered only while pre is asserted, and their outputs were active high behind weak pull-ups. The pull-ups came up before the first stages had settled, so both outputs read "inside the window" for a moment. A two-flop synchroniser could have sampled that pulse and started the band search with vctl near vdd.

The window outputs were made active low, so a stage that has not started reads as outside the window, and ready is now also gated by a copy of the pre enable that rises about 15 ns late and falls at once. The same deck now shows no excursion above 0.04 V before the real ready edge at typ, slow and fast.
