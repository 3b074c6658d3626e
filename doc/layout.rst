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
or PMOS, drawn in rows of fingers over a tap row of its own. Sources and
drains carry met1 strips, gates are joined by poly bars above the diffusion,
met2 lanes run along the rows and met3 straps run up the cell. Each port
strap reaches the bottom edge, where its pin is labelled on met3 in the
subcircuit's port order. The thick-oxide marker covers the whole cell, and
VSS is the only net that taps the substrate.

A device of the schematic may be drawn as parallel fingers of the same total
width, which LVS merges. The level resistor of tp_boost is drawn as the
schematic's four series strips of 46.76 um (see
``doc/failures/layout_level_resistor_lvs.rst``).

2 tp_mirror
===========

The 2 input and 20 output units are two matched rows of 13 units, a dummy at
each end of a row, and every unit is two fingers of 12/0.6 around a shared
drain, so each unit sees a unit or a dummy on both sides. The input unit is
one place left of the centre in the lower row and one place right of it in
the upper row, which puts the input and output centroids at the centre of
the array. The four output and two input cascodes (two fingers of 12.5/0.5
each) are placed in the row above, followed by the parking devices and the
enable inverter, whose PMOS sits in an nwell on VDD.

.. image:: tp_mirror_layout.png
   :width: 35%

3 tp_boost
==========

The rows of tp_boost are listed in the following table, from the bottom of
the cell. The input pair is split into halves of 1/8 each, placed crosswise
over two rows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Contents
   * - resistors
     - level resistor, four strips joined in series, and the input gate resistors
       xrin_ref and xrin_x side by side
   * - NMOS 1
     - folding sinks as a matched pair in ABBA order, NMOS cascodes
   * - NMOS 2
     - cascode bias diodes, VCI replica, enable and power-down inverters,
       parking switches
   * - PMOS 1
     - top current sources as a matched pair in ABBA order, tail, bias
       diode and bias sources
   * - PMOS 2 and 3
     - input pair, xin_ref and xin_x crosswise (A B over B A)
   * - PMOS 4
     - PMOS cascodes, cascode bias diode, power-down inverter and parking
   * - PMOS on VDD
     - enable inverter, in an nwell of its own

.. image:: tp_boost_layout.png
   :width: 35%

Both pictures come from ``make layout-png``, with the thick-oxide marker
hidden.

4 Checks and figures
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
     - 2,158 um2 (32.4 x 66.6 um)
     - 5,707 um2 (55.4 x 103.0 um)
   * - Extracted wiring capacitance
     - 228 fF
     - 590 fF
   * - DRC (KLayout deck and Magic full rules)
     - no error
     - no error
   * - LVS
     - match
     - match
   * - Own row
     - mirror_gain_error, at most 1%
     - boost_margin_alone, at least 45 deg
   * - typical
     - 0.021%
     - 71.7 deg
   * - slow_cold
     - 0.018%
     - 65.9 deg
   * - fast_hot
     - 0.028%
     - 74.2 deg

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

5 Planted fault
===============

``tests/faults/mirror_unit_left_out.patch`` draws each matched row of the
mirror with one output unit fewer. The [[fault]] entries of
``signoff/tp_mirror.toml`` show that LVS catches it (480 um of output width
in the schematic, 432 um in the layout) and that mirror_gain_error fails at
every corner (10.0% at fast_hot).

6 Channel with the drawn blocks
===============================

``signoff/tame_pulse.toml`` gives both blocks their layout, so every bench of
the channel simulates their extracted netlists, while the other blocks stay
schematics. ``spice/tame_pulse.spice`` keeps only the wire loads between
blocks on the nets that touch them. The channel's benches were run once at
typical with ``signoff sim signoff/tame_pulse.toml BENCH --corner typical
--samples 0``, and their figures are compared in the following table with the
schematic figures of the whole run on commit ad81fe1. These runs were made
with the first-cut reference, DAC and output stage and the analog sequencer
clock, before the later work on those blocks was joined. The figures of the
joined channel are in the README's results table.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted blocks
   * - charge_mismatch (pulse)
     - 0.01697%
     - 0.01733%
   * - full_scale_typical (pulse)
     - 1001 uA
     - 1000.8 uA
   * - swap_difference (pulse)
     - 0.001673%
     - 0.001724%
   * - compliance (at VDDH 4.5 V)
     - 0.004776%
     - 0.004619%
   * - boost_phase_margin (boost_loop)
     - 71.6 deg
     - 72.6 deg
   * - charge_mismatch_low (pulse_low)
     - 0.04471%
     - 0.04417%
   * - wake
     - 8.308 us
     - 8.308 us
   * - idle_current
     - 32.88 uA
     - 32.88 uA
   * - power_down_current (at 85 C)
     - 0.07693 uA
     - 0.07718 uA
   * - thin_oxide_stress (sleep)
     - 1.8 V
     - 1.8 V
   * - stop_double_layer
     - 0.0001705 mV
     - 0.0001710 mV

The same command at slow_cold and fast_hot gave a charge mismatch of
0.003349% and 0.08232% (pulse), a phase margin of 65.7 and 74.4 deg
(boost_loop) and a current change of 0.004354% and 0.004943% (compliance). The pulse run at typical took 7.9 minutes of wall time on one
ngspice thread with the extracted blocks, against the 5.5 CPU-minutes
recorded for the schematic.
