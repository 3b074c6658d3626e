Level resistor length in LVS
============================

The first tp_boost layout drew the 190 um level resistor (xrlevel) as a single
straight strip, which made the cell 198 um wide and 18,800 um2 in area. The
strip was then folded into four strips of 46.76 um joined by met1, and LVS
failed: after the series strips are merged, signoff compares the summed
length (187.04 um) with the schematic's 190 um. The strips are shortened on
purpose, because each strip brings its own head resistance.

The schematic now holds the same four strips in series (xrlevel1 to
xrlevel4). A scratch ngspice run of the kit model gives the chain within
0.03%, 0.04% and 0.001% of one 190 um strip at tt, with high resistors and
with low resistors, so the simulated circuit is unchanged. LVS matches and
the cell is 5,707 um2 (``signoff run signoff/tp_boost.toml``).
