.. ----------------------------------------------------------------------------
.. records.rst  Recorded runs outside continuous integration
.. ----------------------------------------------------------------------------

======================
tame-pulse run records
======================

Runs that are too long for continuous integration, or that need settings that
the sign-off configuration does not hold, are recorded here with the command
that made them. In sections 1 to 5, 15 to 18, 20 and 21, tp_mirror and
tp_boost are simulated from their extracted layouts and every other block
from its schematic. Sections 6 to 14 are from schematic transistors throughout: those
in sections 6 to 10 were made with the new reference and DAC beside the
first-cut output stage, and those in sections 11 to 14 with the new output
stage beside the first-cut reference, before the two were joined. The rows
that they feed were run again on the joined channel by continuous
integration (README, section 2).

1 Accuracy of the charge integral
=================================

The pulse bench integrates the E1 current over each bottom-switch window.
``make step-check`` runs the pulse bench at the deck's maximum step of 200 ns
and again at 100 ns, at the typical corner. The following table gives the
result.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Charge mismatch
   * - 200 ns
     - 0.0024712 %
   * - 100 ns
     - 0.0018768 %

Halving the step moves the mismatch by 6e-4 percentage points, inside the
0.02% allowed for the simulator in the budget of the plan, so the decks run at
200 ns.

2 Level shifters and drivers at the supply crossings
====================================================

The drivers bench, with the shifters and drivers loaded by tp_bridge, runs at
the crossings in section 7. The row shifter_crossing holds VDD at 1.62 V,
VDDH at 5.5 V and 0 C at every corner. The figures of the first-cut drivers
that stood here came partly from copies of the bench edited by hand, and were
taken out.

3 Output stage at the crossings
===============================

The compliance and boost_loop benches run at the crossings in section 7.

4 Idle current at the other corners
===================================

The idle_current row is specified at the typical corner alone, so continuous
integration runs the idle bench there only (40.9 uA, README, section 2).
``signoff sim signoff/tame_pulse.toml idle --corner slow_cold,fast_hot
--samples 0`` gave 34.3 uA at slow_cold and 50.3 uA at fast_hot.

5 Cases of the later plan reading
=================================

Two cases of the plan were run on copies with the sequencer RTL changed back
to the plan's first behaviour.

.. list-table::
   :header-rows: 1

   * - Case
     - Patch, command
     - Result
   * - W1
     - ``tests/scratch/wake_ten_cycles.patch``, WAKE of 10 cycles; ``make
       scratch PATCH=tests/scratch/wake_ten_cycles.patch BENCH=wake``
     - The wake row is not measured: with 10 WAKE cycles the low-range phase
       does not start before the end of the run, so the row fails. With 4
       cycles the bench gives 8.32 us (README, section 2).
   * - W2
     - ``tests/scratch/reset_to_short.patch``, reset enters SHORT with PD
       low; ``make scratch PATCH=tests/scratch/reset_to_short.patch
       BENCH=reset``
     - 0.0438% charge mismatch, against 0.0492% with the fix (section 15).

6 Full scale of the reference and DAC
=====================================

The range bench drives tp_dac at code 63 into tp_mirror and tp_boost as they
sit in the channel, and its figure full_scale_ua is the mirror output into
2 kOhm from VDDH. The following table gives it at the sign-off corners and at
the crossings, from schematic transistors. The corners come from ``signoff sim
signoff/tame_pulse.toml range --corner typical,slow_cold,fast_hot --samples 0``
and the crossings from ``make crossings`` (section 7).

.. list-table::
   :header-rows: 1

   * - Case
     - Full scale (uA)
     - High over low range
   * - typical
     - 986.4
     - 9.973
   * - slow_cold
     - 837.0
     - 9.972
   * - fast_hot
     - 1214.2
     - 9.965
   * - ss, VDD 1.62 V, VDDH 4.5 V, 0 C
     - 928.7
     - 9.969
   * - ff, VDD 1.62 V, VDDH 4.5 V, 85 C
     - 1049
     - 9.960
   * - ss, low resistors, VDD 1.98 V, VDDH 4.5 V, 85 C
     - 1238.8
     - 9.966
   * - ff, high resistors, VDD 1.62 V, VDDH 5.5 V, 0 C
     - 820.6
     - 9.974
   * - tt, VDD 1.62 V, VDDH 5.5 V, 27 C
     - 966.7
     - 9.966
   * - tt, VDD 1.98 V, VDDH 4.5 V, 27 C
     - 1004.8
     - 9.974

With mismatch the row full_scale_mismatch (20 fixed-seed samples at each of
slow_cold and fast_hot, ``signoff sim signoff/tame_pulse.toml range --corner
slow_cold,fast_hot --samples 20 -j 3``) gave 773.9 to 914.2 uA at slow_cold
(sigma 30.4 uA) and 1145.8 to 1299.4 uA at fast_hot (sigma 33.4 uA). The DAC
current alone spreads by 1.8%, so most of the output spread now comes from
the mirror. In the same run the range ratio spread from 9.83 to 10.22 over
the samples, so one slow_cold sample lies outside the stretch band.

The first-cut reference, put back on a copy by ``make unfixed-full_scale``
(which applies ``tests/scratch/reference.patch`` and runs the 20 samples at
fast_hot), gave 1360.7 uA nominal and 1080.4 to 1477.8 uA over the samples
(sigma 111 uA), with 5 of the 20 over 1400 uA, so the row fails without the
rework.

7 Crossings
===========

``make crossings`` runs the shortest bench of each block once at each crossing
of ``sim/crossings.toml`` (kept outside ``signoff/`` so that continuous
integration does not run it) and writes ``build/crossings/table.txt`` and the
list-table ``build/crossings/records.rst``. The crossings are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - VDD (V)
     - VDDH (V)
     - Temperature (C)
   * - ss_cold_low
     - ss
     - typical
     - 1.62
     - 4.5
     - 0
   * - ff_hot_low
     - ff
     - typical
     - 1.62
     - 4.5
     - 85
   * - ss_rlow_hot
     - ss
     - low
     - 1.98
     - 4.5
     - 85
   * - ff_rhigh_cold
     - ff
     - high
     - 1.62
     - 5.5
     - 0
   * - vdd_low_vddh_high
     - tt
     - typical
     - 1.62
     - 5.5
     - 27
   * - vdd_high_vddh_low
     - tt
     - typical
     - 1.98
     - 4.5
     - 27

``make crossings`` ran range, ref_start, compliance, boost_loop, drivers and
wake at the six crossings on the joined channel (commit 7ab813a, with the
extracted mirror and booster). Every row of those benches was met at every
crossing. The following table gives the worst figure of each row, with the
crossing where it was found and the range over the six.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Crossing
     - Range over the six
   * - compliance
     - 0.0028%
     - ff_hot_low, VDDH 4.5 V
     - 0.0018 to 0.0028%
   * - boost_phase_margin
     - 66.5 deg
     - ss_cold_low
     - 66.5 to 73.3 deg
   * - compliance_full_scale, boost_loop_full_scale
     - 1238.8 uA
     - ss_rlow_hot
     - 820.2 to 1238.8 uA
   * - boost_loop_low_current
     - 1.975 uA
     - ss_rlow_hot
     - 1.306 to 1.975 uA
   * - range_ratio_stretch
     - 9.960
     - ff_hot_low
     - 9.960 to 9.974
   * - reference_startup
     - 2.85 us
     - ff_rhigh_cold
     - 2.46 to 2.85 us
   * - reference_dip_recovery
     - 0.89 us
     - vdd_low_vddh_high
     - 0.53 to 0.89 us
   * - wake
     - 8.34 us
     - ss_rlow_hot
     - 8.31 to 8.34 us
   * - top_edge, top_edge_match
     - 1.00 ns, 0.020 ns
     - ss_rlow_hot, ss_cold_low
     - 0.71 to 1.00 ns
   * - bottom_edge_fastest, bottom_edge_slowest
     - 115.8 ns, 269.9 ns
     - ff_rhigh_cold, ss_rlow_hot
     - 115.8 to 269.9 ns
   * - shifter_crossing
     - 4.60 ns
     - ss_cold_low, VDD 1.62 V, VDDH 5.5 V, 0 C
     - 3.65 to 4.60 ns
   * - bottom_gate_without_vdd
     - 0.147 V
     - ss_cold_low
     - 0.097 to 0.147 V
   * - top_gate_without_vdd, bottom_gate_after_collapse
     - 17 nV, 4 nV
     - ff_hot_low, vdd_low_vddh_high
     -

The figures were first taken from the row lines of ``build/crossings/sim.log``,
because the first table script read the bench lines of that log, which signoff
prints shortened. ``sim/crossings_table.py`` now reads the run's
``values.csv`` and was run again on the same run folder (commit 7ab813a), and
its table gives the same figures.

The crossing ss_rlow_cold (ss devices, low resistors and capacitors, 0 C,
VDD 1.62 V, VDDH 4.5 V) was added later and run for the range and ref_start
benches alone (``make crossings CROSSING_CORNERS=ss_rlow_cold
CROSSING_BENCHES="range ref_start" CROSSING_JOBS=1``, commit 3f970da, schematic
with tp_mirror and tp_boost extracted). Every row of the two benches is met
there: full scale 1015 uA, range ratio 9.919, reference start-up 3.43 us and
dip recovery 0.61 us.

8 Supply dip while awake
========================

The ref_start bench drops VDD to 1.0 V for 10 us while the channel is awake at
code 63, and its figure dip_recovery_us is the time from the return of VDD
until the reference sinks, the booster bias and the DAC output are back within
1% of their values before the dip (row reference_dip_recovery, at most 10 us).
At slow_cold the reworked reference recovers in 0.83 us (``signoff sim
signoff/tame_pulse.toml ref_start --corner slow_cold --samples 0``), and the
crossings give 0.53 to 0.89 us. The figure stands only if the DAC output fell below half of
its value during the dip, so a bench whose dip does not reach the channel
fails.

The case was also run against the first-cut reference (``make unfixed-dip``,
the same bench on a copy with ``tests/scratch/reference.patch``). Its DAC
output fell to 0.46 uA during the dip and came back within
0.85 us, because the PGATE kick capacitor of the first cut acts
on every rise of VDD as well as on the PD release. The first cut was
therefore not left in its zero state. The level start-up of the reworked
reference was added for its larger NGATE capacitance and for the PD-edge
stress. The row was seen failing on two copies: ``make unfixed-dip_start``
ties off the start-up pull-up (``tests/scratch/no_start_up.patch``) and gives
1e9 us for every start figure, and ``make unfixed-dip_event`` takes the dip
out of the bench (``tests/scratch/no_dip.patch``) and gives 1e9 us while
the ramp start stays at 2.89 us.

9 Thin-oxide stress on edges
============================

The edges bench takes tp_ref and tp_dac with their real loads through every
logic edge of the sequencer (EN, all code bits, RANGE) and through PD
assertion and release, and stress.py reads every point of the transient
(row thin_oxide_edges, at most 1.98 V). At fast_hot (VDD 1.98 V) the row is
missed: ``signoff sim signoff/tame_pulse.toml edges --corner fast_hot
--samples 0`` gives 2.209 V, while typical and slow_cold give 1.962 V and
1.799 V (``--corner typical,slow_cold``). The worst
devices are the pull-ups of the bit-4 select NAND and the bit-4 switches in
tp_dac: a code step from 0 to 63 turns 16 switches on, and their gate-channel
charge drives SEL_N4 0.23 V below VSS (doc/failures). Every DAC
bit, the input inverters and the RANGE and PD paths go past 1.98 V by up to
230 mV for under 1 ns, 176 devices of tp_dac in all. In tp_ref 24 devices go
past it by at most 48 mV, at the PD release, where PD_N undershoots and the
start-up pulls NGATE 36 mV below VSS.

The first cut (``make unfixed-edges``, ``tests/scratch/reference_edges.patch``
puts back the first-cut tp_ref and saves its nodes) gives 2.217 V, with 27
tp_ref devices past the limit by up to 85 mV at the PD release (KICK_N below
VSS) and the same 176 in tp_dac.

With the tp_dac logic and switches on g5v0d10v5 devices (the third attempt of
``doc/failures/bias_dac_logic_overshoot.rst``, now the design) the same
command gives 2.021 V at fast_hot, 1.851 V at typical and 1.676 V at
slow_cold. Every tp_dac device stays within 1.56 V, and the 24 tp_ref devices
at the PD release remain past the limit at fast_hot, so the row stays
unmet.

With every tp_ref device on g5v0d10v5 devices (the fourth attempt, now the
design) the same commands give 1.460 V at fast_hot, 1.317 V at typical and
1.331 V at slow_cold, where the worst device is a DAC diode unit, and the
row is met. The reference's own figures with it are given in
``doc/failures/bias_dac_logic_overshoot.rst``.

10 DNL over 300 samples
=======================

``make dnl300`` runs the dnl bench at typical over 300 fixed-seed samples and
writes the largest DNL and INL, their quantiles and the ten largest DNL values
to ``build/dnl300/summary.txt`` with ``sim/dnl_summary.py``. The bench solves
one operating point at each of the 64 codes of the high range and takes about
one CPU-minute a sample.

``make dnl300 DNL300_JOBS=5`` ran all 300 samples at commit 0b48508, with the
tp_dac logic and switches on g5v0d10v5 devices, tp_mirror and tp_boost from
their extracted layouts and every other block from its schematic, with
mismatch on every transistor. The following table gives its summary.

.. list-table::
   :header-rows: 1

   * - Figure
     - DNL
     - INL
   * - Largest
     - 0.376 LSB (sample 269)
     - 0.257 LSB (sample 269)
   * - Mean
     - 0.122 LSB
     - 0.087 LSB
   * - Sigma
     - 0.056 LSB
     - 0.033 LSB
   * - 99% quantile
     - 0.276 LSB
     - 0.169 LSB

Every sample meets the dnl row's 0.5 LSB. One sample lies above 0.3 LSB and
none above 0.4 LSB. Samples 1 to 20 are the draws of the dnl row.

Two earlier runs were stopped before the end, both with the tp_dac switches
and logic on 1.8 V devices. The transient form of the bench, at 1.6
CPU-minutes a sample, reached 61 samples (largest DNL 0.341 LSB), and the DC
form at commit 584c8a6 reached 180 samples (largest DNL 0.345 LSB, INL
0.184 LSB). Over the samples that both ran, the two forms gave the same
largest DNL and INL to the third decimal. The switch change alters the order
of the mismatch draws, so the samples of the runs before and after it are
not the same draws.

11 Output stack at the highest VDDH, cold
=========================================

The output bench sweeps the load of the channel in PHASE1 at full scale from
0 to 2.5 V, which moves the low-side electrode over the range that a pulse
reaches at VDDH 5.5 V. It prints the lowest output resistance over any 0.4 V
window, the largest substrate current of the four output cascodes and SN1 as
a share of the load current, and the largest drain-source voltage of the
cascodes (M to X) and of the switch (E1 to M). The rows with their own
setting run it at 0 C and VDDH 5.5 V
(``signoff sim signoff/tame_pulse.toml output --corner CORNER --samples 0
--at temp=0 --at vddh=5.5``). The scratch copy without GNH is made and run by
``make scratch-gate-level-output CORNER=fast_hot``, which exits non-zero
because the row is missed. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Design, corner
     - Output resistance
     - Substrate share
     - Cascode Vds
     - Switch Vds
     - M
   * - GNH, typical
     - 22.9 Mohm
     - 44 ppm
     - 2.57 V
     - 2.51 V
     - 2.81 to 2.94 V
   * - GNH, slow_cold
     - 14.1 Mohm
     - 52 ppm
     - 2.49 V
     - 2.60 V
     - 2.75 to 2.85 V
   * - GNH, fast_hot
     - 25.8 Mohm
     - 48 ppm
     - 2.65 V
     - 2.41 V
     - 2.81 to 3.03 V
   * - without GNH, fast_hot
     - 0.23 Mohm
     - 3642 ppm
     - 3.63 V
     - 1.44 V
     - 3.01 to 4.00 V

The GNH diode width was chosen on a copy with the width as a parameter
(``make scratch-gnh-width CORNER=slow_cold WIDTH=10``). At 4 um the slow_cold
figure was 8.6 Mohm, with 2.69 V across the switch, at 10 um 11.6 Mohm and at
20 um 14.0 Mohm, where fast_hot still gave 25.6 Mohm.

The pulse bench at the same setting is run by the rows
charge_mismatch_cold_high and charge_mismatch_cold_high_stretch. At fast_hot,
0 C and VDDH 5.5 V it gave 0.0027% with GNH and 0.200% without it (``make
scratch-gate-level-pulse CORNER=fast_hot``), which misses the 0.2% stretch
row and meets the 0.5% row. Before the switches were widened, the same setting
gave 0.135%.

12 Compliance with the wider bottom switches
============================================

The compliance bench (``make bench BENCH=compliance CORNER=...``, which runs
at VDDH 4.5 V) gave the following figures at a 3.0 V load. Both switches are
in triode there, so their drop is given in place of a saturation margin. The
margins of the cascode and the mirror are Vds less Vdsat of the worst device.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current change
     - SP2 drop
     - SN1 drop
     - Cascode margin
     - Mirror margin
     - M
   * - typical
     - 0.0019%
     - 68 mV
     - 51 mV
     - 829 mV
     - 263 mV
     - 1.38 V
   * - slow_cold
     - 0.0024%
     - 52 mV
     - 45 mV
     - 905 mV
     - 250 mV
     - 1.40 V
   * - fast_hot
     - 0.0030%
     - 102 mV
     - 69 mV
     - 657 mV
     - 289 mV
     - 1.33 V

13 Drivers and VDD loss
=======================

The drivers bench loads each driver with tp_bridge and its wire loads, with
the electrode model between E1 and E2 and a kit resistor and switch drawing
about 1 mA from M while EN is high. Its double-layer capacitance is 5 nF, so
the five-cycle phase leaves the double layer at the voltage of a full 100 us
phase and the top swap steps the drain of the off bottom switch as in the
channel. The following table gives the figures that have no row of their
own (``make bench BENCH=drivers CORNER=...``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - GNH
     - Off gate during the swap
     - Drain step
     - GNH change from ARM1 to the end
   * - typical
     - 3.93 V
     - 52 mV
     - 0.91 V
     - under 0.01 mV
   * - slow_cold
     - 3.35 V
     - 35 mV
     - 0.66 V
     - 0.01 mV
   * - fast_hot
     - 4.57 V
     - 75 mV
     - 1.24 V
     - under 0.01 mV

The rows top_gate_without_vdd and bottom_gate_after_collapse were run on a
copy with the reset inputs of the shifters tied to VSS (``make
scratch-vdd-loss CORNER=typical``). The top gates then ended at 5 V and the
bottom gate after the collapse at 3.93 V, against 3 nV and 4 nV with the
reset. The row bottom_gate_without_vdd stays met on that copy (0.13 V),
because the shifters of the bottom switches still power up cleared.

The edge rows were run on a copy with the slow stage sized for 0.56 pF
(``make scratch-driver-load CORNER=typical``, drivers bench, and ``make
scratch-driver-load-pulse CORNER=typical``, pulse bench). The drivers bench
gave 31 to 55 ns and the channel in the pulse bench 30 to 56 ns, so both
fastest-edge rows are missed. The final stage gives 160 to 180 ns and 162 to
184 ns there.

14 Supply currents with GNH and the detector
============================================

GNH and its sink add about 3 uA to the enabled idle current, and the detector
draws from VDDH while VDD is present. The following figures come from the
idle and sleep benches (``make bench BENCH=idle CORNER=typical`` and ``make
bench BENCH=sleep CORNER=...``, schematic). Before these changes the same
benches gave 32.9 uA idle and 0.077, 0.064 and 0.119 uA in power-down at
typical, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Total
     - From VDDH
   * - idle, typical
     - 36.1 uA
     - 21.3 uA
   * - sleep, typical
     - 0.134 uA
     - 0.065 uA
   * - sleep, typical at 85 C
     - 0.151 uA
     - 0.079 uA
   * - sleep, slow_cold
     - 0.132 uA
     - 0.025 uA
   * - sleep, slow_cold at 85 C
     - 0.102 uA
     - 0.040 uA
   * - sleep, fast_hot (85 C)
     - 0.259 uA
     - 0.154 uA

The thin_oxide_stress row stays at 1.80, 1.62 and 1.98 V at the three
corners on the same runs.

15 Own rows without their fix
=============================

Each row below was run on a copy of the project with its fix taken out, by
``make scratch PATCH=tests/scratch/NAME.patch BENCH=BENCH CORNER=CORNER``.
The following table gives the figure with and without the fix, at the commit
of this record, on the channel with the extracted mirror and booster.

.. list-table::
   :header-rows: 1

   * - Row
     - Patch, bench, corner
     - With the fix
     - Without it
   * - stop_double_layer, stop_e1_peak
     - stop_no_short (both top switches off in sleep), stop, typical
     - 0.066 mV, E1 0.027 V above VDDH (README, section 2)
     - 481 mV, E1 0.362 V above VDDH
   * - rest_residual
     - no_rest (FIRE taken in the first cycle of SHORT), rest, typical
     - 4.42 mV (README, section 2)
     - 127 mV
   * - compliance_full_scale, boost_loop_full_scale, boost_loop_low_current
     - reference_zero_state (reference held in its zero-current state),
       compliance and boost_loop, typical
     - 986 uA, 986 uA and 1.57 uA (README, section 2)
     - no figure, so all five rows of both benches fail as not measured
       (the mirror carries no current and X stays at 0.7 uV)
   * - charge_mismatch_reset
     - reset_to_short (reset enters SHORT with PD low), reset, typical
     - 0.0492% (README, section 2)
     - 0.0438%

The reset row cannot tell the two resets apart, because the first plan's
reset releases PD at once and kicks the reference about 5 us before PHASE1.

16 Pulse sweep
==============

``make sweep`` runs the pulse bench at the typical corner over codes 1, 2, 32
and 63 of both ranges, WIDTH 1, 10 and 100, and GAP 0 and 255
(``sim/sweep.toml``, commit 7ab813a with the sweep configuration of the
following commit). That run was made while tp_dac pulled IDAC to VSS with EN
low. The following table gives its charge mismatch in percent, for GAP 0 and
GAP 255.

.. list-table::
   :header-rows: 1

   * - Range, code
     - WIDTH 1
     - WIDTH 10
     - WIDTH 100
   * - high, 63
     - 0.018 / 0.0031
     - 0.00064 / 0.0025
     - 0.0018 / 0.0024
   * - high, 32
     - 0.048 / 0.032
     - 0.0015 / 0.0046
     - 0.0015 / 0.0015
   * - high, 2
     - 0.18 / 0.24
     - 0.017 / 0.020
     - 0.00035 / 0.00028
   * - high, 1
     - 0.50 / 0.61
     - 0.050 / 0.060
     - 0.0039 / 0.0028
   * - low, 63
     - 0.044 / 0.022
     - 0.0026 / 0.0048
     - 0.0010 / 0.00097
   * - low, 32
     - 0.12 / 0.12
     - 0.011 / 0.011
     - 0.00049 / 0.00040
   * - low, 2
     - 4.7 / 4.4
     - 0.23 / 0.24
     - 0.021 / 0.022
   * - low, 1
     - not measured
     - 0.58 / 0.59
     - 0.050 / 0.042

In that run every pulse of 100 us phases stayed within 0.05% over the
bottom-switch windows. At code 1 of
the low range a 1 us phase carried 1.6 pC, which the switching charges of the
phase edges outweighed, so the two phases did not carry charge of opposite
sign and the measurement stopped. In charge, the two phases of a 1 us pulse
differed by 0.03 to 0.24 pC over every code, range and gap of the table.

tp_dac now parks the mirror input with one DAC unit of the present range while
EN is low (commit bd23549), and the cells of codes 1 and 2 at WIDTH 1 and 10
were run again with ``make sweep-low JOBS=1`` on commit 97433f0, which runs
``signoff sim sim/sweep.toml sweep --corner typical --samples 0 -j 1`` with
``--at code_bits=1,2 --at range_bit=0,1 --at width=1,10 --at gap=0,255``.
tp_mirror and tp_boost are simulated from their extracted layouts and every
other block from its schematic. The following table gives the charge mismatch
in percent and the charge of the first phase less that of the second in pC,
for GAP 0 and GAP 255.

.. list-table::
   :header-rows: 1

   * - Range, code
     - WIDTH 1, %
     - WIDTH 10, %
     - WIDTH 1, pC
     - WIDTH 10, pC
   * - high, 2
     - 0.17 / 0.16
     - 0.016 / 0.014
     - 0.054 / 0.050
     - 0.051 / 0.045
   * - high, 1
     - 0.42 / 0.44
     - 0.048 / 0.043
     - 0.067 / 0.069
     - 0.076 / 0.068
   * - low, 2
     - 2.0 / 2.2
     - 0.20 / 0.23
     - 0.063 / 0.071
     - 0.064 / 0.071
   * - low, 1
     - 3.9 / 3.7
     - 0.41 / 0.39
     - 0.065 / 0.062
     - 0.065 / 0.062

Every cell is lower than in the earlier run. Code 1 of the low range now
measures, with 1.69 pC in a 1 us phase. The 1 us phases at codes 1 and 2 of
the low range still miss 0.5% at both gaps (3.7 to 3.9% and 2.0 to 2.2%).
Every other cell meets it, the largest being 0.44% at code 1 of the high range
with WIDTH 1, where the earlier run gave 0.50 to 0.61%.

The first phase carries more charge than the second in every cell, by 0.045
to 0.076 pC. The difference does not grow from 1.6 to 31 uA or from 1 to
10 us phases, so it comes from the edges and swaps and not from the phase
current.
Into the 100 nF double layer 0.076 pC leaves 0.76 uV. The charge balance of
the specification is stated for 100 us phases at 1 mA, and the 1 us phases at
the lowest currents stand in ``signoff/pending``. Codes 32 and 63 and WIDTH
100 were not run again on the present circuit.

17 Voltages inside the sequencer's kit cells
============================================

The sleep bench judges the 1.8 V devices inside the channel instance alone.
``make scratch PATCH=tests/scratch/sleep_every_device.patch BENCH=sleep
CORNER=slow_cold`` judges every 1.8 V device of the deck, the synthesised
sequencer's kit cells and the stimulus buffers included, at slow_cold, where
the first cut had a kit-cell stack node at -0.49 V. It gave 1.628 V at 0 C
and 1.628 V at 85 C, across a device of the clock's stimulus buffer, so no
kit-cell node of the present sequencer lies outside the rails there. Only the
last point of each transient is judged, and no row holds it.

18 Continuous-integration time
==============================

``bash .ci/run`` on a clean clone of commit 6e4e6dd, with an empty HOME and
nothing else running, took 24.0 minutes of wall time (1440 s) and 169
CPU-minutes (user) on the 8-core machine, against the 30 minutes aimed at.
The spec check of ``signoff/tame_pulse.toml`` took 1296 s of it and its fault
check 80 s, and the two analog configurations took under a minute together.
The run before (commit 7cf2ebd) took 33.3 minutes and 217 CPU-minutes. The
following table gives the time of each bench's runs in both, taken from the
run folders (from the command line of each run to the end of its post step,
so it includes the time that a run shares a core).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Before (7cf2ebd)
   * - dnl
     - 20
     - 99
     - 103
   * - sleep
     - 6
     - 211
     - 218
   * - drivers
     - 6
     - 206
     - 378
   * - pulse
     - 16
     - 75
     - 82
   * - wake, stop
     - 3 each
     - 247, 176
     - 234, 221
   * - compliance, output
     - 3 each
     - 146, 129
     - 160, 122
   * - idle
     - 1
     - 404
     - 399
   * - ref_start
     - 3
     - 119
     - 389
   * - loss
     - 3
     - 111
     - 333
   * - rest, reset, pulse_low
     - 3 each
     - 102, 96, 80
     - 110, 84, 76
   * - edges
     - 3
     - 84
     - 70
   * - range, boost_loop
     - 23, 3
     - 10, 33
     - 7, 36

Three benches were shortened. The loss bench flips its two shifters only
while VDD falls from 1.44 to 0.36 V (300 to 900 us), the span that holds the
flip floor, and runs at a 1 us largest step in place of 100 ns. A floor
outside that span would read as the span's end nearer to the detector, which
lowers the margin. Its figures moved by the 7 mV spacing of the flips, for
example loss_margin at typical from 0.232 to 0.237 V
(``signoff sim signoff/tame_pulse.toml loss --corner typical --samples 0``).
The ref_start bench runs at a 50 ns largest step in place of 5 ns, and each
settling figure is now the first time point after the last one outside its
band, so a longer step can only lengthen it. At typical the start-up went
from 2.632 to 2.662 us and the dip recovery from 0.797 to 0.799 us. The
drivers bench runs at a 20 ns largest step in place of 5 ns, which moved its
edges at typical by under 0.6 ns (bottom gates 159.9 and 180.0 ns against
159.4 and 179.3 ns) and the shifter delay by under 1 ps. The scratch copy
without the VDD loss reset still fails top_gate_without_vdd (5 V) and
bottom_gate_after_collapse (3.93 V) on the new drivers bench
(``make scratch-vdd-loss CORNER=typical``), and the copy with the high loss
release still leaves both loss rows unmeasured (``make scratch
PATCH=tests/scratch/loss_release_high.patch BENCH=loss CORNER=slow_cold``).

The run of commit 6231161, which adds the train bench, the three sequencer
benches and the faults fault_circuit_model and fault_logic, took 24.9
minutes of wall time (1493 s) and 168 CPU-minutes, also on a clean clone
with an empty HOME and nothing else running. Its spec check took 1234 s and
its fault check, which runs after it, 200 s, most of it the three output
runs of fault_circuit_model. The train bench took 117 s a corner and the
flow of seq_flow 274 s.

The run of commit bb4f9d9, with tp_ref and the level-shifter inputs on
thick-oxide devices, took 23.5 minutes (1409 s) and 159 CPU-minutes, with
its spec check in 1182 s and its fault check in 162 s. All three
configurations ended SIGNOFF PASS. The run of commit 065f545, which changes
only documents and curves after it, took 23.1 minutes (1383 s) and 156
CPU-minutes, again with SIGNOFF PASS on all three, and gave the same tables
to the last printed digit. The run of commit d15c2f7, in which the train
bench's decks run with signoff's own ngspice settings, took 20.4 minutes
(1225 s) and 138 CPU-minutes, with SIGNOFF PASS on all three.

signoff starts the runs in the order of the rows, and the rows of the
specification come first. The project's own rows are now listed with the
rows of the longest benches first, so the short runs fill the end, and the
spec check ended 1296 s after it started with 10276 s of runs in it, within
1% of an even share over 8 cores. A DC sweep over the 64 codes of the dnl
bench, in place of one operating point a code, gave the same currents to
3e-11 A but took 123 s a sample on a shared machine, because every point
still needs gmin stepping, so the dnl bench is unchanged.

The clean-clone ``.ci/run`` of commit 078ee06, with an empty HOME and
nothing else running, took 27.4 minutes of wall time (1645 s), of which the
spec check of ``signoff/tame_pulse.toml`` took 1133 s and its six faults
455 s. The new benches of that commit add wake_low and low_codes at every
corner, the start-state bench, the timed routed netlist and three faults,
of which fault_model_phase2 runs the train bench again at every corner.
Its CPU time was not measured. The run of commit 438632a, which changes only
the sequencer's testbench template and the documents, took 22.1 minutes
(1323 s), of which the spec check took 764 s and the faults 498 s, and gave
the same figures to the last digit. The two runs differ by 6 minutes in the
spec check alone, and what else the machine did during the first was not
recorded. The last run, of commit a3fbca5, which changes only documents, scratch
copies, make targets outside continuous integration and the about text of
one row, took 27.4 minutes (1645 s) again, of which the spec check took
969 s and the faults 613 s, and gave the same figures.
The run of commit 0593b00, whose measure.py takes its modes from one table,
took 26.2 minutes (1572 s), the spec check 1080 s, and gave the same figures.
The run of commit e916a00, which changes only documents and the condition
text of the datasheet's table generator, took 37.4 minutes (2246 s), the
spec check 1495 s and the faults 684 s, which is above the 30-minute aim.
Nothing else of this project ran beside it, and the machine's load from
outside it was not recorded. It gave the same figures: ``doc/results_table.py``
and ``doc/datasheet_table.py`` on its folder wrote the README's and the
datasheet's tables unchanged.

19 Model of long trains and the sequencer's sign-off
====================================================

The train bench (``model/train_bench.py``) runs six decks at each corner
through signoff's header and netlist, with the extracted mirror and booster.
These are the range bench's operating points, two operating points of the
output stage at 1 Ohm and 2 kOhm, a pulse with 20 us phases, the pulse
bench as it stands, ``.noise`` of the range deck, and the DAC's bit
currents at codes 1 to 32 with mismatch on at signoff's seed. The model is
fitted to the first three and compared with the fourth. The following table
gives its figures from the clean-clone run of commit 6231161 (section 18).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Residual after 1000 pulses at 1 kHz, shorted (row residual)
     - 1.045 mV
     - 0.885 mV
     - 1.323 mV
   * - Largest phase-charge error against the transistors (row model_agreement)
     - 0.00065%
     - 0.00095%
     - 0.00093%
   * - Residual without the short
     - 104.9 mV
     - 88.7 mV
     - 132.1 mV
   * - Residual of the low range, shorted
     - 0.111 mV
     - 0.090 mV
     - 0.140 mV
   * - Output resistance, 1 Ohm to 2 kOhm
     - 252.6 Mohm
     - 127.5 Mohm
     - 29.2 Mohm
   * - Edge and swap charge of PHASE1, PHASE2
     - -0.666, 0.044 pC
     - -0.129, 0.033 pC
     - -0.814, 0.002 pC
   * - Sigma of one DAC unit (one sample)
     - 1.21%
     - 1.35%
     - 1.03%
   * - Sigma of the charge difference of the phases from noise (estimate)
     - 27.8 pC (282 ppm)
     - 25.2 pC (302 ppm)
     - 30.7 pC (253 ppm)

With the short, the residual is the leftover of the last pulse itself, which
the faradaic leak during its two phases leaves, because the 795 us short
removes all but 4e-4 of the voltage before the next pulse. The noise figures
are an estimate from ``.noise``, because the transient runs carry no device
noise, and may read low, because the fully-on g5v0d10v5 switches of the DAC
can give negative thermal noise in the kit's models. The ``.noise`` run must
come first in its deck, because after an ``op`` in the same deck its own
operating point did not converge.

The run of commit bb4f9d9, with the thick-oxide reference, gave residuals of
1.040, 0.869 and 1.340 mV, model agreement within 0.00065, 0.00070 and
0.00096%, output resistances of 255.8, 127.2 and 33.0 Mohm and a noise
estimate of the phase difference of 21.8, 19.4 and 24.8 pC at typical,
slow_cold and fast_hot. The datasheet's model table is written from that run.

Up to commit d15c2f7 the train bench wrote a .spiceinit into each of its run
folders, which hid the one that signoff provides, so its decks ran without
signoff's ngspice settings (among them ngbehavior=hsa) and its full scale at
typical was 985.8 uA against the pulse bench's 985.2 uA. With the settings
copied into each run folder, the run of commit d15c2f7 gave residuals of
1.044, 0.867 and 1.339 mV, model agreement within 0.00064, 0.00070 and
0.00096%, output resistances of 253.3, 128.0 and 33.2 Mohm and edge and swap
charges at typical of -0.934 and -0.313 pC. The datasheet's model table and
train curve are written from that run, and the figures above are from the
earlier settings.

The planted fault fault_circuit_model draws the GNH diode 4 um wide in
place of 20 um (``tests/faults/gnh_diode_narrow.patch``). signoff caught it
by output_resistance at 8.34 Mohm at slow_cold, 0 C and VDDH 5.5 V, and the
model's output resistance at slow_cold fell from 127.5 to 80.3 Mohm on the
same copy (``make scratch PATCH=tests/faults/gnh_diode_narrow.patch
BENCH=train CORNER=slow_cold``), with the residual moving from 0.885 to
0.890 mV.

The sequencer's rows ran once each in the same run. seq_bench compared
18424 cycles of directed and seeded random stimulus with the reference
model (``sim/seq_model.py``) and found no failure, and with FIRE taken
during GAP (fault_logic, ``tests/faults/seq_fire_in_gap.patch``) it found
10405. seq_reset found no unknown output after reset on the RTL and on the
kit-cell netlist. The stock flow routed tp_seq with no violation and gave a
setup slack of 796.25 ns at ss, 100 C, 1.60 V and a hold slack of 0.0993 ns
at ff, -40 C, 1.95 V, with a 5% derate. It took 274 s on two cores.

20 Supply ramp
==============

The ramp and ramp_high benches of ``sim/supply.toml`` power up the whole
channel with VDDH present from the start and VDD ramping linearly from 0 V.
The sequencer runs in d_cosim behind its kit buffers, and the electrode model
(1 kOhm, 100 nF parallel to 1 Mohm) sits between E1 and E2. In the ramp bench
VDD ramps in 10 ms with RST_N held low, and RST_N is released 20 us after the
ramp. In the ramp_high bench VDD ramps in 1 ms with RST_N high from the start,
and a one-cycle reset follows 20 us after the ramp. In both, the channel then
wakes and fires one pulse of code 63, high range, 100 us phases, which
measure.py judges as in the pulse bench. stress.py judges every time point
from the start of the ramp to the release of RST_N. The following table gives
the figures at the typical corner. The first two columns come from ``make
ramp`` with the first loss detector (commit 554cc77). The last comes from
``make ramp CORNER=typical RAMP_BENCHES=ramp_high`` on commit 97433f0, with
the present detector and the IDAC park, tp_mirror and tp_boost extracted and
every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure, up to the release of RST_N
     - ramp, 554cc77
     - ramp_high, 554cc77
     - ramp_high, 97433f0
   * - VDD at which LOST falls
     - 0.826 V
     - 0.828 V
     - 1.438 V
   * - Largest load current
     - 0.045 pA
     - 0.23 pA
     - 0.24 pA
   * - Largest bottom-gate voltage
     - 6.9 nV
     - 15 nV
     - 32 nV
   * - Largest top-gate voltage (top switches on)
     - 27 nV
     - 27 nV
     - 10 nV
   * - Largest VDDH current
     - 0.196 uA
     - 0.196 uA
     - 229 uA
   * - VDDH current at the end
     - 0.061 uA
     - 0.061 uA
     - 0.127 uA
   * - Largest double-layer voltage
     - under 1 nV
     - under 1 nV
     - under 1 nV
   * - Largest voltage across a 1.8 V device
     - 1.80 V
     - 1.80 V
     - 0.400 V
   * - Pulse after the reset, full scale and charge mismatch
     - 986.4 uA, 0.0019 %
     - 986.4 uA, 0.0019 %
     - 985.2 uA, 0.0015 %
   * - Time points of the whole run
     - 5323
     - 4565
     - 4698

The top switches stay on and the bottom switches off through every ramp, so
the electrode stays shorted and carries no stimulation current. The first
detector released the shifters at 0.83 V, and the present one releases them
at 1.44 V. With the present detector the VDDH current stays under 1 uA up to
VDD 1.26 V and rises to 34 uA at 1.42 V. It peaks at 229 uA for under 1 us at
the LOST edge itself and then settles at 0.13 uA. The pulse after the reset
has the full scale of the pulse bench, and its charge mismatch differs from
the pulse bench's only through the integration settings below.

The sequencer clock is a digital event and forces no analog time step while
the outputs of d_cosim stand still. With the clock running, ramp_high took
1144 time points up to the release of RST_N at its 1 us maximum step, fewer
than the 2040 clock edges. A step longer than the 250 ns output delay of
d_cosim can still end a run with a time reversal in the Icarus shim, and the
10 ms ramp did so with the clock running through it. The ramp bench therefore
pauses the clock from 5.9 us until 10.9 us after the ramp and runs at a 5 us
maximum step. The pause sits on one more input of the clock gate, in a copy
of the harness (``benches/common/tp_seq_harness_paused.spice``). Put into the
shared harness, that input alone moved the pulse bench at typical from
0.0025% to 0.0017% charge mismatch and its fastest bottom-gate edge from 161.8
to 148.0 ns (``signoff sim signoff/tame_pulse.toml pulse --corner typical
--samples 0``), so the shared harness is left as it was. The ngspice run of
the ramp bench took 2.7 minutes, and a whole ``make ramp`` 3.9 minutes on two
cores.

The supply benches run with method=gear and reltol 1e-4, as the edges bench
does. At reltol 1e-3 a ramp of 1 ms gave a start-up node of tp_ref (SU, the
source of xsu1) 4.1 V below VSS for 1 ns at the PD release with trapezoidal
integration and 3.1 V with gear, and left the DAC node ENABLE_M at -0.41 V
after each EN fall. Both are gone at reltol 1e-4. The pulse bench runs at
reltol 1e-3 and judges no device voltage, so its figures are not affected.

With the logic edges of the pulse included
(``SIGNOFF_DIR=build/supply/ramp.typical/spec/ramp/typical python3
benches/stress.py --within xchannel --every listing.txt ramp.raw``),
the largest voltage is 2.086 V, across the input inverter PMOS (xmip) of
the tp_lvlshift instances for about 1 ns at the sequencer's output edges. The
kit-buffer edges lift their inputs above VDD, as they do for the DAC input
inverters of the thin_oxide_edges row, and no row judges the shifters'
inverters yet. The shifter input is now two g5v0d10v5 inverters
(``doc/failures/shifter_input_kick.rst``), and the same command gives
1.859 V in the channel, across the tp_ref clamp xcp at the PD release. On
that run the ramp bench stopped at 10.155 ms, after the first phase of the
pulse, with a time reversal in the Icarus shim, and it did so on commit
6906978 as well, so its run fails in ``make ramp`` and its figures of the
shifter change come from the raw file written up to the stop. ramp_high ran
to its end.

The first edges of the sequencer after a power-up with VDDH present differ
between the bench and the silicon. In ramp_high the RTL starts with an
unknown state in Icarus, the case default sends it to SHORT (top switches on)
at the first clock edge (outputs at 0.5 us), and the power-down synchroniser
takes it to SLEEP at 2.5 us, while VDD is still 4.5 mV. It is therefore in a
safe state long before LOST releases the shifters (460 us with the first
detector, 799 us with the present one). The kit flops
instead take an arbitrary state as VDD rises, and tp_seq has no power-on
reset, so with RST_N high the shifters follow whatever state the flops hold
when LOST falls. That can be a phase state with a bottom switch and EN on,
which the sequencer runs out before it reaches SHORT. The bench cannot show
this case, so RST_N must be held low until VDD has passed the LOST release
(0.9 V with the first detector, 1.42 to 1.44 V with the present one),
as in the ramp bench, or tp_seq needs a power-on reset.

The 10 ms ramp was not run again with the present detector, because ``make
ramp`` still stops it at 10.155 ms with the time reversal in the Icarus shim
described above. ramp_high ran to its end in about 1.5 minutes.

21 VDD dip and collapse while awake
===================================

The dip and collapse benches of ``sim/supply.toml`` use the channel of
section 20 with VDD driven by the deck and RST_N, FIRE and PD_REQ from
buffers on a host supply that stays at VDD's nominal value. In the dip bench
VDD falls to 0.6 V in 0.5 us at 60 us, halfway through PHASE1 of a first
pulse, stays there for 10 us and returns in 0.5 us. RST_N stays high and a
second FIRE at 300 us shows the recovery. In the collapse bench FIRE is held
from 10.4 us to 600 us, so pulses follow one another while VDD falls
linearly from 200 us to 0 V at 1.2 ms. VDD stays off for 100 us and ramps
back in 100 us, RST_N is low from 1.25 to 1.42 ms, and a last FIRE at 1.45 ms
shows the recovery. stress.py judges the points from 60 to 80 us in the dip
bench and from 200 us to 1.42 ms in the collapse bench.

The following tables give the figures of ``make dip CORNER=typical
SUPPLY_JOBS=1`` and ``make dip CORNER=slow_cold SUPPLY_JOBS=1`` on commit
97433f0, with the present loss detector and the IDAC park. tp_mirror and
tp_boost are simulated from their extracted layouts and every other block
from its schematic. The detector asserts LOST at VDD 1.27 to 1.30 V and
releases it at 1.42 to 1.44 V on the loss bench. The E1 and E2 peaks are
relative to VDDH. The first table is for the dip.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
   * - Time with LOST high
     - 11.8 us
     - 13.8 us
   * - LOST rise after VDD reaches 0.6 V, LOST fall after VDD is back
     - 1.9 us, 3.2 us
     - 2.4 us, 5.7 us
   * - Phase charges of the cut pulse
     - 80.7 nC, 98.4 nC
     - 64.6 nC, 82.0 nC
   * - Charge left on the double layer after it
     - 17.7 nC (177 mV)
     - 17.4 nC (174 mV)
   * - Double layer at the next pulse, 72 us later
     - 94 mV
     - 93 mV
   * - Bottom gate and top gates from 1 us after LOST rises
     - 14 uV, 0.29 uV
     - 28 uV, 0.50 uV
   * - Largest VDDH current while LOST is high, VDD at 0.6 V and back
     - 21 uA, 380 uA
     - 21 uA, 340 uA
   * - E1 and E2 peak over the run
     - 9.9 mV, 72 mV
     - 10.0 mV, 69 mV
   * - Largest voltage across a 1.8 V device
     - 1.264 V
     - 1.286 V
   * - Next pulse, full scale and charge mismatch
     - 985.2 uA, 0.00089 %
     - 821.1 uA, 0.00071 %

The second table is for the collapse.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
   * - VDD at which LOST rises and falls
     - 1.298 V, 1.575 V
     - 1.299 V, 1.566 V
   * - Phase charges of the last pulse before LOST
     - 96.2 nC, 87.8 nC
     - 76.1 nC, 15.6 nC (cut)
   * - Double layer when LOST rises
     - -78 mV
     - -604 mV
   * - Bottom gates and top gates from 10 us after LOST to the reset
     - 99 uV, 125 uV
     - 72 uV, 19 uV
   * - Load current 10 us after LOST, decaying
     - 64 uA
     - 490 uA
   * - Largest VDDH current from 10 us after LOST to the reset
     - 354 uA
     - 315 uA
   * - Double layer at 1.3 ms
     - -0.053 mV
     - -0.20 mV
   * - E1 and E2 peak over the run
     - 4.2 mV, 95 mV
     - 4.1 mV, 98 mV
   * - Largest voltage across a 1.8 V device
     - 1.313 V
     - 1.325 V
   * - Last pulse, full scale and charge mismatch
     - 985.2 uA, 0.0015 %
     - 821.1 uA, 0.0014 %

In the dip, VDD passes the assert level within 0.2 us, but LOST rises only
1.9 us after VDD reaches 0.6 V (0.7 us with the first detector), because the
starved pull-up now also discharges the hold capacitor. Until then the
shifters hold their state, so the bottom switch stays on while the mirror,
without VDD, carries almost no current (1.3 uA at 61 us). LOST then forces
the safe state: the bottom switch turns off, both top switches turn on, and
the electrode is shorted. LOST falls 3.2 us after VDD is back (5.7 us at
slow_cold), and every shifter takes the level of its sequencer output again.
The sequencer, which kept running, is still in PHASE1, so the phase resumes
and ends on time. The cut phase carries 17.7 nC less than the full second
phase. That charge is left on the double layer and is only drawn off by the
short after the pulse (94 mV remain when the next pulse starts). The next
pulse is normal, and no device passes its rating in the dip window.

While LOST is high and VDD is low, VDDH supplies at most 21 uA from 1 us
after the LOST edge, about the current of the awake channel between pulses. Once VDD is above about 0.8 V with LOST
still high, VDDH supplies far more: 380 uA (340 uA at slow_cold) between
VDD's return and the LOST fall in the dip, and in the collapse about 0.13 mA
in SHORT and up to 0.35 mA with EN high, until VDD falls below 0.8 V. It
flows in the level shifters whose sequencer input disagrees with the level
that LOST forces. In each of them the input pulls one output to VSS while
CLR or SET holds the other there, so both PMOS of the latch conduct. At 73 us
in the typical dip both outputs of xls_pd, xls_sn1 and xls_sp1 sat within
0.2 V of VSS, and each shifter drew about 0.12 mA. The current lasts only as
long as the loss itself, and the bridge and the electrode stay in the safe
state through it.

In the slow collapse LOST rises at VDD 1.30 V at both corners, above the
lowest VDD of a full shifter flip (row loss_margin), and no point from 200 us
to 1.42 ms has all four bridge switches off. At typical the second pulse ends
at 472.6 us, 6.5 us before LOST rises, but its phases differ by 8.4 nC,
because the phase current follows VDD down from 1.69 to 1.31 V (752 uA at the
end of PHASE2). At slow_cold LOST rises 28 us into PHASE2 of the second pulse
and cuts it, which leaves 60 nC on the double layer, and the short draws it
off (490 uA 10 us later, -0.20 mV at 1.3 ms). E2 peaks 95 mV above VDDH at
the end of that PHASE2 at typical and 98 mV at its start at slow_cold, inside
the 0.3 V that the stop rows allow. On the return ramp of about 17 mV/us LOST
falls at 1.57 V, about 8 us after VDD passes 1.44 V. After the reset the
channel pulses normally. The largest voltage across a 1.8 V device is at
most 1.33 V in both benches, on pfet_01v8 units of the DAC.

The collapse deck writes every node over its whole run into collapse.raw
(1.15 GB), although stress.py reads only 200 us to 1.42 ms. The deck was run
as it stands: the ngspice run took 7 minutes, and stress.py took about 6
minutes and 5.4 GB of memory on that file.

With the detector of commit 554cc77, which asserted LOST at 0.82 V at
typical and 0.85 V at slow_cold, the slow collapse failed. Between about
1.1 V and that threshold the shifters could no longer flip. In the typical
run a top switch turned on and off again as VDD fell, and from 623.6 us until
LOST rose at 745.8 us all four bridge switches were off, with -0.30 V
(30 nC) left on the double layer by a PHASE1 whose PHASE2 never ran. E2
floated 0.32 V above VDDH (0.40 V at slow_cold), above the 0.3 V that the
stop rows allow, and the pulse that ran from VDD 1.5 to 1.3 V was unbalanced
by 7.6 nC. The stress figure of that run, 2.025 V, came from a shifter input
inverter (xls_sn2.xmip) at an ordinary pulse edge, and those inverters are
now g5v0d10v5 devices.

The cause was that LOST asserted below the lowest VDD at which tp_lvlshift
flips. The loss bench of ``sim/loss.toml`` (``make loss CORNER=C``) measures
both on one falling VDD. The following table gives its figures on the
detector of commit 554cc77.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - VDD at which LOST rises and falls
     - 0.818 V, 0.828 V
     - 0.854 V, 0.872 V
     - 0.736 V, 0.742 V
   * - Lowest VDD of a full shifter flip
     - 1.085 V
     - 1.113 V
     - 1.036 V
   * - Detector current from VDDH with VDD present
     - 0.060 uA
     - 0.020 uA
     - 0.135 uA

LOST asserted 0.26 to 0.30 V below the flip floor at every corner run,
including ss_cold_low at VDDH 5.5 V (0.916 V against 1.178 V) and ff_hot_low
(0.682 V against 0.970 V). The detector was then made a ratioed stage with
two inverters behind it (doc/failures/supply_collapse_shifter_stall.rst),
which asserted LOST at 1.17 to 1.32 V. With that stage alone the collapse
bench (``signoff sim sim/supply.toml collapse --corner
slow_cold,typical,fast_hot --samples 0``) gave E2 peaks of 72, 167 and 78 mV
above VDDH at typical, slow_cold and fast_hot. The hold capacitor and the
feedback device of the present detector came after that run, and the rows
loss_margin and loss_release_headroom hold the present levels at every
corner.

22 Sequencer from any state
===========================

tp_seq now ends every phase, gap and wake with a >= test on a sum that
cannot wrap, clamps the latched width to 100 again where it is used, and
sends any state code outside the table to SHORT. The rest of 32 shorted
cycles after TAIL2 is counted by its own 6-bit counter, which runs on
through SLEEP and WAKE. The clock gate stops the clock only in the SLEEP
code, and only once the rest is complete, and a pulse that is pending at
the end of WAKE waits there until the rest is over. A reset clears the rest.
The kit-cell netlist grew from 2240 to 2410 um2 (Yosys, tt 25 C). The
reference model ``sim/seq_model.py`` was rewritten from the state and switch
table and the cycle rules of the datasheet, section 5.

The sequencer benches were run once each with ``signoff sim
signoff/tame_pulse.toml BENCH --corner typical --samples 0``. Their figures
and the CPU time of one run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - CPU time
   * - seq_bench
     - 25265 cycles, 0 failures, rest at least 32 shorted cycles, pulse
       period margin 0 cycles, 0 guard violations
     - 0.8 s
   * - seq_start
     - 5120 starts on the RTL and on the kit-cell netlist, EN high for at
       most 101 cycles, bottom switch on with its own top switch off for at
       most 101 cycles, no unknown output at the end of any start
     - 11 s
   * - seq_reset
     - no unknown output on the RTL or the kit-cell netlist
     - 0.5 s
   * - seq_flow
     - no router violation, setup slack 793.99 ns (slow), hold slack
       0.1053 ns (fast) and 0.8222 ns (slow), 0 failures of the routed
       netlist in 25265 cycles at each corner with the inputs launched 0 and
       200 ns after the clock edge
     - 243 s on two cores

seq_start starts the sequencer from each of the 128 state codes with the
count at 0, 99, 100, 101 and 255 and the latched width at 0, 100, 101 and
127, every pair of rest (0, 31, 32, 63) and flag values, and the gap at 0,
1 and 255, once with PD_REQ low and once with it high, FIRE low and no
reset. The flow constrains the inputs with a minimum delay of 0 and a
maximum of 200 ns, and its hold repair inserted 88 hold buffers. The routed
netlist is simulated in Icarus with the SDF of each corner (OpenSTA's
INTERCONNECT entries, at most 0.02 ns, are left out because Icarus cannot
read them).

The analog benches see the same cycles as before. On the stimulus of
fire_after_pd_release, widths_and_gaps and reset_in_every_state of the
sequencer bench, the old and the new RTL gave identical traces (3801
cycles). ``signoff sim signoff/tame_pulse.toml pulse --corner typical
--samples 0`` gave a charge mismatch of 0.0016%, a full scale of 985.2 uA, a
swap difference of 0.0012% and bottom edges of 161.1 and 182.9 ns, and
``signoff sim signoff/tame_pulse.toml sleep --corner fast_hot --samples 0``
gave 0.2483 uA in power-down at 85 C and 0.2126 V across the thin-oxide
devices. At the typical corner the wake bench, whose second wake follows a
pulse that ends in a power-down, gave 8.322 us (high range) and 8.308 us
(low range), and the idle bench 40.71 uA.

Each new row was run on a scratch copy without its fix, by ``make scratch
PATCH=tests/scratch/NAME.patch BENCH=BENCH CORNER=typical``. The following
table gives the figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Patch and bench
     - With the fix
     - Without it
   * - sequencer_start_enable, sequencer_start_load_path
     - phase_end_equal (phase ends on ==, width clamped only when latched),
       seq_start
     - 101, 101 cycles
     - 600, 600 cycles (the longest a start runs) on the RTL and the kit
       cells
   * - sequencer_start_enable, sequencer_start_load_path
     - clock_gate_on_pd_bit (clock stopped on the PD bit of the state),
       seq_start
     - 101, 101 cycles
     - 600, 600 cycles on the RTL and the kit cells
   * - sequencer_rest, sequencer_period
     - wake_without_rest (WAKE fires a pending pulse after 4 cycles),
       seq_bench
     - 32, 0 cycles
     - 7, -25 cycles
   * - sequencer_guard
     - tail_skipped (PHASE1 ends straight in GAP), seq_bench
     - 0
     - 161
   * - sequencer_routed
     - input_hold_from_max_delay (minimum input delay 200 ns), seq_flow
     - 0
     - 39954 (20121 slow and 19833 fast at a launch of 0 ns, none at
       200 ns), while the hold slack row passed at 0.1056 ns

The planted faults were checked on scratch copies with the benches that
their rows use, because signoff runs the faults only as a group, which
simulates every row of the configuration on a clean copy first. The
following table gives the figures.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch and bench
     - Row and figure
   * - fault_rest
     - seq_rest_cleared_outside_short, seq_bench
     - sequencer_rest at 7 cycles (bench failures 5911)
   * - fault_phase_end
     - seq_phase_end_equal, seq_start
     - sequencer_start_enable at 600 cycles
   * - fault_logic
     - seq_fire_in_gap, seq_bench
     - sequencer_bench at 13611 failures

23 Model at points outside its fit
==================================

The train bench was run with ``signoff sim signoff/tame_pulse.toml train
--corner CORNER --samples 0``, one ngspice at a time (``TRAIN_RUNS=1``), at
slow_cold and fast_hot on commit c900c4f and at typical on the work tree
just before it, which differed only in the names under which the model
charges of the check pulses were printed. The fit uses the operating points of
the output stage and the two pulses with 20 us phases at code 63. The row
model_balance compares the model's PHASE2 - PHASE1 with that of the
transistors at three pulses that the fit does not use. The following table
gives the figures of each corner. Each error is a share of that pulse's
PHASE1 charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - PHASE2 - PHASE1, transistors and model, code 63 high, 100 us
     - 1.581, 0.945 pC
     - 1.286, 1.233 pC
     - 6.482, 4.027 pC
   * - PHASE2 - PHASE1, transistors and model, code 31 high, 50 us
     - 0.264, 0.529 pC
     - 0.323, 0.568 pC
     - 0.699, 0.493 pC
   * - PHASE2 - PHASE1, transistors and model, code 6 low, 50 us
     - -0.0553, -0.0175 pC
     - -0.0613, -0.0556 pC
     - -0.0675, -0.0050 pC
   * - Errors at the three pulses
     - 0.00065, 0.0011, 0.0080 %
     - 0.00006, 0.0012, 0.0014 %
     - 0.0020, 0.00068, 0.0105 %
   * - model_balance (at most 0.01 %)
     - 0.0080 %
     - 0.0014 %
     - 0.0105 %, missed
   * - model_agreement (at most 1 %)
     - 0.00055 %
     - 0.00046 %
     - 0.0012 %
   * - Output resistance over the load of PHASE1 and PHASE2
     - 938, 130 Mohm
     - 2475, 60 Mohm
     - 24.5, 50.7 Mohm
   * - Edge and swap charges, high range
     - -0.330, 0.183 pC
     - 0.355, 0.885 pC
     - -1.048, -0.766 pC
   * - Edge and swap charges, low range
     - 0.046, 0.029 pC
     - 0.159, 0.103 pC
     - 0.039, 0.033 pC
   * - Both top switches in series
     - 125.2 Ohm
     - 128.4 Ohm
     - 131.8 Ohm
   * - residual, after the last short
     - 0.0012 mV
     - 0.0010 mV
     - 0.0016 mV
   * - Double layer after the last pulse, before its short
     - 1.33 mV
     - 1.13 mV
     - 1.67 mV
   * - CPU time of the bench
     - 308 s
     - 346 s
     - 252 s

model_balance is missed at fast_hot, where the model gives the low-range
difference a tenth of the transistors' and reads 0.0105%, and the row is
listed in ``signoff/pending``. The slow_cold run folder was emptied by the
fast_hot run before it was copied, so slow_cold was run again on commit
3f2196b, with the same row figures, for its DAC spread and noise and for the
model table of the datasheet (``doc/datasheet_table.py`` on the three
command.log files). The 12 mismatch samples give a unit sigma of 1.19%,
1.34% and 1.00% at typical, slow_cold and fast_hot (0.15%, 0.17% and 0.13%
at code 63, each known within 9%). The noise estimate gives 29.0, 25.8 and
32.8 pC for one phase at full scale, 22.1, 19.6 and 25.0 pC for the
difference of the two, and 2.8, 2.5 and 3.3 pC for the difference at code 63
of the low range. The repeated slow_cold run took 370 s. Before this
change the bench took 120 s of CPU at typical, so it adds about 190 s a
corner.

Two scratch copies were run at typical. ``make scratch
PATCH=tests/scratch/model_ideal.patch BENCH=train`` gives both phases the
current of PHASE1 with no output resistance and no edge charge. It gives
0.0016, 0.0011 and 0.0117% at the three pulses, so model_balance reads
0.0117% and is missed, while model_agreement still reads 0.0010%. ``make
scratch PATCH=tests/faults/model_phase2_high.patch BENCH=train``, the
planted fault fault_model_phase2, adds 0.9% to PHASE2 of the model. The fit
at 20 us takes part of it into the edge charge of PHASE2, so model_agreement
reads 0.72% and is met, and model_balance reads 0.72, 0.17 and 2.87% at the
three pulses and is missed.

The transistor pulses resolve PHASE2 - PHASE1 only as far as the solver's
tolerance allows. With the low-range pulses at reltol 1e-4 in place of 1e-3
(``make scratch PATCH=tests/scratch/train_low_reltol.patch BENCH=train``,
commit f489645), the transistors' difference at code 6
moves from -0.0589 to -0.0652 pC at typical, 0.0013% of the phase charge.
Runs made by hand without signoff's ngspice settings moved it further, but
they cannot be made again and give no figure here. The tolerance of
model_balance is therefore a fiftieth of the balance limit and not finer. At typical the ideal model
misses it at the low-range pulse by 17% only, and at code 31 of the high
range the model's difference is no closer to the transistors' than zero is.
The model gets the low-range difference short by two thirds at typical and
by nine tenths at fast_hot, because its low-range edge charges are taken at
code 63 and it has no term for their change with the code. In the same folders code 1 of the low range with 20 us
phases gave 30.02 and 31.38 pC, 4.5% apart, because PHASE1 starts slowly at
the lowest code after wake. That pulse is not one of the row's points.

The channel changed after these runs (IDAC park, hold of the VDD loss
detector, island layouts). On commit 1af19f1 the bench gave model_balance
0.0027% at fast_hot, met, with -0.0518 pC from the model against -0.0678 pC
from the transistors at code 6 of the low range, in 220 s of CPU. The
low-range edge charges at code 63 were 0.0449 and -0.0072 pC. Typical and
slow_cold were not run on that commit.

The edge charge of a low-range phase was then split into a part that no
current carries and a part per ampere of the phase current (commit e52b563).
Charge injection of the 80/0.5 bridge switches and the swing of the mirror
output node are set by the gate swings and VDDH, not by the code. The
mirror current lags the bridge when a phase starts and when it ends, and
that lag carries the phase current, so the second part is a time. The bench
takes both parts of each phase from pulse_short_low at code 63 and from a
new run, pulse_edge_low, at code 12 of the low range with 20 us phases,
each through the operating points of its own code. Code 12 is twice the
check code and clear of codes 1 and 2, whose first phase starts slowly after
wake (section 25). ``tests/test_train.py`` builds pulses with known parts at
codes 63 and 12, recovers both parts and gives the edge charges at code 6
with 50 us phases in closed form. The following table gives the train bench
at the three corners (``signoff sim signoff/tame_pulse.toml train --corner
CORNER --samples 0``, one ngspice at a time), at typical and slow_cold on
commit e52b563 and at fast_hot on the work tree just before it, which
differed only in a docstring.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Part that no current carries, PHASE1 and PHASE2
     - 0.0979, 0.0331 pC
     - 0.1126, 0.0433 pC
     - 0.1049, 0.0385 pC
   * - Part per ampere, PHASE1 and PHASE2
     - -0.229, 0.280 ns
     - 0.574, 0.799 ns
     - -0.482, -0.367 ns
   * - Phase current at code 6 of the low range
     - 9.43 uA
     - 7.87 uA
     - 11.85 uA
   * - PHASE2 - PHASE1, transistors and model, code 6 low, 50 us
     - -0.0589, -0.0600 pC
     - -0.0605, -0.0674 pC
     - -0.0678, -0.0648 pC
   * - Errors at the three pulses
     - 0.0010, 0.00024, 0.00023 %
     - 0.00048, 0.00050, 0.0017 %
     - 0.0017, 0.00041, 0.00050 %
   * - model_balance (at most 0.01 %)
     - 0.0010 %
     - 0.0017 %
     - 0.0017 %
   * - CPU time of the bench
     - 295 s
     - 349 s
     - 217 s

model_balance is met at every corner. At code 6 the part that no current
carries makes nearly all of the difference of the two phases, -0.065 to
-0.069 pC, while the part per ampere adds 0.001 to 0.005 pC. At code 63 the
part per ampere adds 0.014 to 0.050 pC, so edge charges taken at code 63
alone gave the code-6 difference short. From the printed edge charges of
these runs, they would give about -0.014 pC at typical and -0.051 pC at
slow_cold, errors of 0.0094% and 0.0025%. pulse_edge_low took 27 s of CPU
at fast_hot when run again alone, and the sweeps run holds five more
operating points. The bench took 217 s at fast_hot against 220 s on commit
1af19f1, within the spread of repeated runs.

A tighter transient tolerance was tried as attempt 3 with ``make scratch
PATCH=tests/scratch/train_low_reltol.patch BENCH=train`` at fast_hot and
typical, which runs the three low-range pulses (pulse_short_low,
pulse_edge_low and check_low) at reltol 1e-4. The following table gives the
result against the continuous-integration run of commit 438632a at 1e-3.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot, 1e-3
     - fast_hot, 1e-4
     - typical, 1e-3
     - typical, 1e-4
   * - PHASE2 - PHASE1 at code 6 low, transistors (pC)
     - -0.0678
     - -0.0678
     - -0.0589
     - -0.0652
   * - PHASE2 - PHASE1 at code 6 low, model (pC)
     - -0.0648
     - -0.0719
     - -0.0600
     - -0.0685
   * - Error at code 6 of the low range
     - 0.00050%
     - 0.00069%
     - 0.00023%
     - 0.00070%
   * - model_balance
     - 0.0017%
     - 0.0017%
     - 0.0010%
     - 0.0010%

model_balance does not move, because code 63 of the high range sets it at
both corners, and the low-range point stays an order of magnitude inside
the tolerance either way. The bench keeps reltol 1e-3.

``make scratch PATCH=tests/scratch/model_ideal.patch BENCH=train`` on commit
e52b563 at typical gives 0.0019, 0.0016 and 0.0125% at the three pulses, so
the ideal model still misses model_balance, at code 6 of the low range,
where the transistors' difference is -0.0589 pC. The run took 348 s of CPU
with the build of the copy.
The planted fault fault_model_phase2 (``make scratch
PATCH=tests/faults/model_phase2_high.patch BENCH=train``) at typical gives
0.72, 0.17 and 0.54% at the three pulses, so model_balance is missed at
every point. The short pulses at codes 63 and 12 take part of the fault into
the part per ampere, and the 50 us phases at code 6 show the rest.

24 Drawn matching
=================

Every matched unit of tp_mirror and tp_boost is drawn as a diffusion island
of its own, or as one of the mirror-image islands AB and BA of a pair
(``doc/layout.rst``, section 2). ``make matching`` on the layouts of commit
06a6e61 gave the following output. The columns give the nearer and farther
diffusion end of the fingers and their distance to the nearest nwell edge,
in um.

::

   cell       group              n   sa, sb near      sa, sb far       well um          result
   tp_mirror  mirror_units      44   0.560 to 0.560   1.720 to 1.720   32.276 to 60.082 pass
   tp_mirror  mirror_cascodes   12   0.560 to 0.560   1.620 to 1.620   15.620 to 22.289 pass
   tp_boost   input_pair         4   0.560 to 0.560   9.120 to 9.120   2.670 to 11.230  pass
   tp_boost   tails              2   0.560 to 0.560   5.120 to 5.120   9.320 to 9.320   pass
   tp_boost   top_sources        4   0.560 to 0.560   5.120 to 5.120   2.670 to 9.320   pass
   tp_boost   folding_sinks      4   0.560 to 0.560   5.120 to 5.120   22.610 to 22.610 pass
   tp_boost   pmos_cascodes      2   0.560 to 0.560   0.560 to 0.560   2.670 to 5.510   pass
   tp_boost   nmos_cascodes      2   0.560 to 0.560   0.560 to 0.560   20.610 to 20.610 pass
   matching: PASS

The extracted netlists carry no sa or sb. Writing the measured values into
a copy of the typical run folder of mirror_gain was tried by hand, as was a
copy with unequal values on two input fingers. Such copies cannot be made
again from the repository, so they give no figure here, and the effect of
the stress model on the drawn mirror is not recorded.

``make mirror-rc`` runs the mirror row once with wire resistance extracted
as well as capacitance. The gains of the mirror bench are given in the
following table for the sign-off extraction, for the rc extraction of the
present layouts, and for the rc extraction of the layouts of commit 3e2a167
(one diffusion a row, VSS strapped at one side, two via2 cuts where M and X
leave the cascode row), made by ``make mirror-rc-before``, which runs the
same target on a copy with the drawing script of that commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance only
     - rc, present layouts
     - rc, commit 3e2a167
   * - typical
     - 9.99787
     - 10.0009
     - 10.0115
   * - slow_cold
     - 9.99823
     - 10.0008
     - 10.0099
   * - fast_hot
     - 9.99718
     - 10.0002
     - 10.0114

Wire resistance moves the gain by +0.030% at typical on the present layouts,
against +0.137% on those of commit 3e2a167, and the rc gain error is 0.0087%
at its worst corner. The capacitance-only gains of the two layouts are equal
to six digits.

``make antenna`` runs Magic's antenna check with the kit's ratios and found
no error in either block. A test layout of one 0.5/0.5 gate tied to
41,000 um2 of met1 gave 12 errors in the same check
(``tests/test_antenna.py``).

25 Lowest codes
===============

tp_dac parks IDAC with one unit of the present range while EN is low (from
commit bd23549). The wake_low bench releases PD_REQ with FIRE held, at
code 1 of the low range into 1 kOhm, and the low_codes bench fires code 63
and then code 1 or 6 of the low range with 10 us phases, each phase's charge
judged against the code times a 63rd of the full scale of the same run. The
following table gives the rows on the present circuit and on a copy with
IDAC pulled to VSS while EN is low, as the mirror did before (``make
scratch-idac-park CORNER=slow_cold``, patch
``tests/scratch/idac_park_at_vss.patch``). Every figure is from the schematic
with tp_mirror and tp_boost extracted (the layouts of commit 3e2a167), made
by ``signoff sim`` on commits bd23549 to 74ea334, whose circuits are those
of this section.

.. list-table::
   :header-rows: 1

   * - Row, corner
     - Present
     - IDAC to VSS while EN is low
   * - wake_low_code, slow_cold
     - 9.09 us
     - 13.59 us
   * - wake_low_code, typical
     - 8.99 us
     - not run
   * - wake_low_code, fast_hot
     - 8.73 us
     - not run
   * - low_code_charge at code 1, slow_cold
     - 1.29%
     - 34.3%

The low_codes deck runs at reltol 1e-3 (57 s a run). At 1e-4 it took 135 s
and gave 1.30% in place of 1.29% at code 1 and slow_cold, while the 34.3%
without the fix was made at 1e-4. With four park units in place of one the gate waits above its level for
code 1, and wake_low gives 9.44 us at slow_cold (``make scratch-park-units
CORNER=slow_cold``, patch ``tests/scratch/park_four_units.patch``). At code 1 of the low
range the two phases of a 100 us pulse now differ by 0.016% at slow_cold
(pulse_low), against 0.061% in the last clean-clone run before the change.

26 VDD loss detector through a VDDH ramp
========================================

The drivers bench ramps VDDH from 0 to 5 V in 10 us with VDD at 0 V and
prints the longest time that either top-switch gate is above half of VDDH
(top_off_us), and the loss bench prints LOST's assert and release levels as
VDD falls and rises in 1 ms. The following table gives them for the present
detector and for a copy without its hold capacitor and feedback device
(``make scratch-loss-hold``, patch
``tests/scratch/loss_detector_no_hold.patch``), at the typical corner unless
named. Figures are from the schematic blocks of the drivers and loss benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Present
     - Without the hold
   * - top_off_us, typical
     - 0 us
     - 4.14 us
   * - top_off_us, fast_hot
     - 0.00005 us
     - not run
   * - LOST asserts, VDD falling
     - 1.298 V (slow_cold 1.299 V, fast_hot 1.267 V)
     - 1.317 V
   * - LOST releases, VDD rising
     - 1.436 V (slow_cold 1.430 V, fast_hot 1.417 V)
     - 1.346 V
   * - hysteresis
     - 0.138 V (slow_cold 0.131 V, fast_hot 0.150 V)
     - 0.029 V

With the feedback device over the last 24 pull-up devices in place of 8,
LOST stays asserted at VDD 1.8 V and the loss bench finds no edge; over 16
it releases at 1.576 V, 0.044 V under 1.62 V (``make scratch-loss-feedback``
at typical). The old row top_gate_without_vdd is met on the copy without the
hold as well, because it reads the top gates at the end of the ramp only. With the
hold the bottom gates peak higher during the ramp (bottom_gate_without_vdd
0.267 V at typical, 0.294 V at slow_cold and 0.242 V at fast_hot, against
0.13 to 0.15 V before). The peak comes at VDDH 1.35 V, where GNH is 0.25 V
and no switch of the bridge conducts, and it stays under the row's 0.5 V.

27 Electrode limits and output stack voltages
=============================================

``make electrode CORNER=fast_hot`` runs the pulse bench into a double layer
of 80 nF in place of 100 nF. At code 63 of the high range (1238 uA) E2 rises
0.225 V above VDDH at the start of PHASE2 (0.204 V at 0 C and VDDH 5.5 V),
against I·(T/Cdl - Rs - Ron) = 0.19 V with a top switch of 100 Ohm. The
charge mismatch stays at 0.0081%. Into 80 nF the largest drain-source
voltages while the phase current flows are 0.44 V for the output units,
2.80 V for the output cascodes and 2.53 V for the bottom switch. The same
figures into the specification's 100 nF at every corner come from the pulse
and pulse_low benches of continuous integration and are given in the
datasheet, section 4.
