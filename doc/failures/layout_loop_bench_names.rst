Loop bench tied to the booster's device names
=============================================

The boost_loop bench opened the gain-boost loop by raising the AC value of
the booster's own input gate resistors (alter r.xlow.xboost.xrin_x.rbody).
Extraction renumbers devices, so with the drawn tp_boost these names no
longer exist and the bench cannot run.

The booster's X and XREF inputs now reach the mirror through two short met1
wires at the top level (rw_x and rw_xref in spice/tame_pulse.spice, kit
sky130_fd_pr__res_generic_m1, a few ohms and no DC). The bench raises only
their AC value, which opens the loop at the same operating point whether the
blocks are schematic or extracted. The compliance bench likewise lost its
vdsat margins of the mirror's devices and prints the cascode's drain-source
voltage from node voltages.
