Level resistor length in LVS
============================

The first tp_boost layout drew the 190 um level resistor (xrlevel) as a single
straight strip, which made the cell 198 um wide and 18,800 um2 in area. The
strip was then folded into four strips of 46.76 um joined by met1, and LVS
failed: after the series strips are merged, signoff compares the summed
length (187.04 um) with the schematic's 190 um. The strips are shortened on
purpose, because each strip brings its own head resistance.

The schematic now holds the same four strips in series (xrlevel1 to
xrlevel4). ``make level-check`` gives the chain 0.029% and 0.042% below and
0.001% above one 190 um strip in the kit's tt, hh and ll sections (typical,
high and low resistors), so the simulated circuit is unchanged. LVS matches and
the cell was 5,707 um2 (``signoff run signoff/tp_boost.toml``), before the island redraw of ``doc/layout.rst``.
