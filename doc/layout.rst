.. ----------------------------------------------------------------------------
.. layout.rst  Drawn output mirror and booster
.. ----------------------------------------------------------------------------

=====================================
tame-pulse drawn blocks
=====================================

1 Construction
==============

tp_mirror and tp_boost are drawn by ``layout/draw.py`` with gdstk from the
device lists of ``spice/tp_mirror.spice`` and ``spice/tp_boost.spice``, and
``make layout`` writes ``build/layout/tp_mirror.gds`` and
``build/layout/tp_boost.gds``. Every device is a thick-oxide g5v0d10v5 NMOS
or PMOS, drawn in rows of diffusion islands over a tap row of their own.
Sources and drains carry met1 strips, gates are joined by poly bars above the
diffusion, met2 lanes run along the rows and met3 straps run up the cell.
Each port strap reaches the bottom edge, where its pin is labelled on met3 in
the subcircuit's port order. The thick-oxide marker covers the whole cell,
VSS is the only net that taps the substrate, and every nwell carries a label
of its own net on the nwell label layer (VDD for the enable inverters, VDDH
for the booster's PMOS). The VDD well is spaced 2.0 um or more from the VDDH
well.

A device of the schematic may be drawn as parallel fingers of the same total
width, which LVS merges. The level resistor of tp_boost is drawn as the
schematic's four series strips of 46.76 um (see
``doc/failures/layout_level_resistor_lvs.rst``). No device of either
schematic was changed for the drawing.

The stimulation current (M and X of the mirror, and VSS of its output units)
runs in met2 lanes 1.6 um high and met3 straps 1.0 um wide. Every source
or drain strip of these nets meets its lane through four via1 cuts or more,
and every such lane meets its strap through eight via2 cuts (16 on the VSS
lanes over the units), so no crossing of the 1 mA path has fewer than four
cuts (the kit's DC limit is about 0.48 mA a via2 cut). The VSS lanes over the
units are 3.2 um high, and the common source line has a strap at each side
of the cell. The unit and cascode rows of tp_mirror sit inside a P+
ring on VSS, and every PMOS on VDDH of tp_boost sits inside an N+ ring on
VDDH.

2 Matching
==========

Magic's extraction writes no stress parameters (sa, sb), so the layout itself
keeps matched devices equal. Every matched unit is a diffusion island of its
own, or a pair is drawn as the mirror-image islands AB and BA, so that every
finger of a group has the same distances to the two ends of its diffusion.
The kit's g5v0d10v5 model cards hold no well-proximity parameters, so no
simulation depends on the distance to a well edge. Matched fingers are still
held either at equal distances from the nearest nwell edge or at least
2.0 um from it.

``layout/matching.py`` reads each GDS, finds every finger of each matched
group (a GDS property on its gate poly names the group), and measures its
distances to the diffusion ends across the gate width and its distance to the
nearest nwell edge. It fails on any difference within a group, on a group
that is missing or has another finger count than the schematic gives, and on
a file it cannot read. ``make matching`` runs it on both blocks, and ``make
test`` includes it. The groups and their measured distances are given in the
following table. The nearer and farther diffusion end of each finger are
listed apart, because the kit's stress model depends on the two alike.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Fingers
     - Near end (um)
     - Far end (um)
     - Well edge (um)
   * - tp_mirror
     - mirror_units
     - 44
     - 0.560
     - 1.720
     - 32.3 to 60.1
   * - tp_mirror
     - mirror_cascodes
     - 12
     - 0.560
     - 1.620
     - 15.6 to 22.3
   * - tp_boost
     - input_pair
     - 4
     - 0.560
     - 9.120
     - 2.67 to 11.2
   * - tp_boost
     - tails
     - 2
     - 0.560
     - 5.120
     - 9.32
   * - tp_boost
     - top_sources
     - 4
     - 0.560
     - 5.120
     - 2.67 to 9.32
   * - tp_boost
     - folding_sinks
     - 4
     - 0.560
     - 5.120
     - 22.6
   * - tp_boost
     - pmos_cascodes
     - 2
     - 0.560
     - 0.560
     - 2.67 to 5.51
   * - tp_boost
     - nmos_cascodes
     - 2
     - 0.560
     - 0.560
     - 20.6

The pending row ``layout_stress`` in ``signoff/pending`` states that no
extracted run sees the stress model, and this check stands in for it.

3 tp_mirror
===========

The 2 input and 20 output units are two matched rows of 11 units with a
dummy island at each end. Every unit is an island of two fingers of 12/0.6
around its drain. The input unit is one place left of the centre in the lower
row and one place right of it in the upper row, which puts the input and
output centroids at the centre of the array in both axes. The four output
and two input cascodes are islands of two fingers of 12.5/0.5 each, in one
row above the units with the input cascodes in the middle. The P+ ring
encloses these three rows. The parking device of X and the enable inverter
are placed above the ring, and the inverter's PMOS sits in an nwell on VDD.

.. image:: tp_mirror_layout.png
   :width: 35%

4 tp_boost
==========

The rows of tp_boost are listed in the following table, from the bottom of
the cell. The input pair is split into halves of 0.5/8 each, placed
crosswise over two rows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Contents
   * - resistors
     - level resistor, four strips joined in series, and the input gate resistors
       xrin_ref and xrin_x side by side
   * - NMOS 1
     - folding sinks as the islands F1 F2 and F2 F1 around a shared source,
       NMOS cascodes as single-finger islands
   * - NMOS 2
     - cascode bias diodes, VCI replica, enable and power-down inverters,
       parking switches
   * - PMOS 1
     - top current sources as the islands P1 P2 and P2 P1 around a shared
       source, tail, bias diode and bias sources
   * - PMOS 2 and 3
     - input pair, xin_ref and xin_x crosswise (A B over B A)
   * - PMOS 4
     - PMOS cascodes as single-finger islands, cascode bias diode,
       power-down inverter and parking
   * - PMOS on VDD
     - enable inverter, in an nwell of its own

PMOS rows 1 to 4 sit inside the N+ ring on VDDH.

.. image:: tp_boost_layout.png
   :width: 35%

Both pictures come from ``make layout-png``, with the thick-oxide marker
hidden.

5 Checks and figures
====================

Each block has a configuration of kind analog (``signoff/tp_mirror.toml``,
``signoff/tp_boost.toml``) with the channel's three corners and one row on
the block alone. The figures of ``signoff run`` on each configuration are
given in the following table. The rows simulate the extracted block
(capacitance only) with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tp_mirror
     - tp_boost
   * - Area
     - 3,274 um2 (46.7 x 70.1 um)
     - 6,277 um2 (59.1 x 106.3 um)
   * - Extracted wiring capacitance
     - 273 fF
     - 679 fF
   * - DRC (KLayout deck and Magic full rules)
     - no error
     - no error
   * - LVS
     - match
     - match
   * - Antenna (Magic, ``make antenna``)
     - no error
     - no error
   * - Own row
     - mirror_gain_error, at most 1%
     - boost_margin_alone, at least 45 deg
   * - typical
     - 0.0213%
     - 71.5 deg
   * - slow_cold
     - 0.0177%
     - 66.1 deg
   * - fast_hot
     - 0.0282%
     - 74.1 deg

The mirror bench (``benches/mirror_gain.sp``) feeds IDAC from a poly
resistor on a supply of its own (99 uA at typical) and returns the output
through a poly resistor from VDDH, and the row judges the output over input
current against 10. The booster bench (``benches/boost_margin.sp``) runs
code 1 of the low range and code 63 of the high range from tp_ref and tp_dac
into the schematic mirror, and opens the loop at two short metal wires
between the mirror and the booster's inputs. ``make scratch
PATCH=tests/scratch/boost_margin_loop_closed.patch CONFIG=signoff/tp_boost.toml
BENCH=boost_margin`` runs this bench on a copy with the loop left closed,
where the row fails.

Sign-off extracts capacitance only. ``make mirror-rc`` runs the mirror row
once on a copy of the configuration with wire resistance extracted as well
(``doc/records.rst``, section 24). Density rules are not run on either block,
because they apply to the finished chip area with its fill and not to a block
of a few thousand square micrometres.

6 Planted faults
================

The planted layouts are listed in the following table. Each is a patch in
``tests/faults/`` applied to a copy of ``layout/draw.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Change
     - Caught by
   * - ``mirror_unit_left_out.patch``
     - each matched row of the mirror with one output unit fewer
     - LVS (480 um of output width in the schematic, 432 um in the layout)
       and mirror_gain_error at every corner, both [[fault]] entries of
       ``signoff/tp_mirror.toml``
   * - ``boost_ring_on_vss.patch``
     - the N+ ring of the booster joined to VSS instead of VDDH
     - LVS (VDDH and VSS shorted), the [[fault]] entry of
       ``signoff/tp_boost.toml``
   * - ``boost_pairs_abba.patch``
     - top current sources and folding sinks of the booster back in one
       diffusion each, ABBA with no dummies
     - the matching check (``tests/test_matching.py``), with near ends of
       0.56 to 5.12 um in both groups
   * - ``mirror_units_one_diffusion.patch``
     - the 11 units of each mirror row back in one diffusion of 22 fingers
     - the matching check (``tests/test_matching.py``), with near ends of
       0.56 to 12.16 um

LVS matches both matching faults, because they change no device.

7 Channel with the drawn blocks
===============================

``signoff/tame_pulse.toml`` gives both blocks their layout, so every bench of
the channel simulates their extracted netlists, while the other blocks stay
schematics. The pulse bench was run once on the present layouts with
``make build && signoff sim signoff/tame_pulse.toml pulse --corner typical
--samples 0``. Its figures are compared in the following table with those of
the README's results table, which came from the layouts before the matching
rules.

.. list-table::
   :header-rows: 1

   * - Row
     - README
     - Present layouts
   * - charge_mismatch
     - 0.001456%
     - 0.002225%
   * - full_scale_typical
     - 985.2 uA
     - 985.15 uA
   * - charge_mismatch_cold_high (0 C, VDDH 5.5 V)
     - 0.00265%
     - 0.00265%
   * - swap_difference
     - 0.001235%
     - 0.001797%
   * - channel_bottom_edge_fastest
     - 160.4 ns
     - 161.1 ns
   * - channel_bottom_edge_slowest
     - 182.7 ns
     - 182.6 ns

The two runs of the bench took 1.5 CPU-minutes (50 s of wall time).
