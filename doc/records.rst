.. ----------------------------------------------------------------------------
.. records.rst  Recorded runs outside continuous integration
.. ----------------------------------------------------------------------------

======================
tame-pulse run records
======================

Runs that are too long for continuous integration, or that need settings that
the sign-off configuration does not hold, are recorded here with the command
that made them. Every figure is from schematic transistors.

1 Accuracy of the charge integral
=================================

The pulse bench integrates the E1 current over each bottom-switch window.
The following table gives the charge mismatch at the typical corner for the
settings that were tried, so that the effect of the time step and of the
tolerance can be seen. The command is ``make step-check``, which runs the
pulse bench at the deck's maximum step of 50 ns and again at 25 ns.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - reltol
     - Charge mismatch
     - CPU time
   * - 50 ns
     - 1e-3
     - 0.0169649 %
     - 1.4 min
   * - 25 ns
     - 1e-3
     - 0.0169647 %
     - 1.9 min
   * - 50 ns
     - 1e-4
     - 0.0169634 %
     - 6.0 min

Halving the step moves the mismatch by 2e-7 percentage points, and a tenfold
tighter reltol by 1.5e-6, far inside the 0.02% allowed for the simulator. The
deck runs at 50 ns and reltol 1e-3.

2 Level shifters and drivers at the supply crossings
====================================================

The drivers bench was run at the crossings that the specification's ranges
allow. The first four rows come from ``signoff sim`` (the ``--at`` option sets
the supplies and temperature); the last four come from scratch copies of the
bench with the process section of the kit's library set by hand, because the
sign-off corners hold only tt, ss and ff. In this kit the section ``fs`` gives
slow NMOS with fast PMOS and ``sf`` the reverse, as the drive currents show, so
both were run.

.. list-table::
   :header-rows: 1

   * - Case
     - Top edge (ns)
     - Rise-fall difference (ns)
     - Bottom edge (ns)
     - Shifter delay (ns)
     - Bottom gate, VDD off (mV)
   * - typical
     - 2.40
     - 0.24
     - 158.5 to 168.9
     - 4.60
     - 15.6
   * - slow_cold
     - 2.59
     - 0.34
     - 167.9 to 191.8
     - 5.41
     - 19.2
   * - fast_hot
     - 2.38
     - 0.12
     - 162.9 to 174.0
     - 4.34
     - 12.5
   * - ss, VDD 1.62 V, VDDH 5.5 V, 0 C
     - 2.25
     - 0.16
     - 150.3 to 157.5
     - 4.45
     - 19.8
   * - ff, VDD 1.62 V, VDDH 4.5 V, 85 C
     - 2.71
     - 0.27
     - 197.2 to 198.7
     - 5.37
     - 11.9
   * - ss, VDD 1.62 V, VDDH 4.5 V, 85 C
     - 3.04
     - 0.35
     - 243.6 to 249.9
     - 6.77
     - 15.1
   * - slow NMOS, fast PMOS, VDD 1.62 V, VDDH 5.5 V, 0 C
     - 2.07
     - 0.01
     - 130.2 to 137.7
     - 3.89
     - 19
   * - fast NMOS, slow PMOS, same supplies
     - 2.21
     - 0.28
     - 135.1 to 146.6
     - 3.95
     - 14

With slow NMOS, fast PMOS, 0 C and VDDH at 5.5 V the shifter still flips
with VDD down to 1.3 V, and not at 1.2 V.

3 Output stage at the crossings
===============================

Scratch copies of the compliance and boost_loop benches were run at ss
devices with low resistors at 85 C, at ff and 85 C with low supplies, and at
ff with high resistors at 0 C. The compliance figure stayed at or below 0.01%
and the boost-loop phase margin at or above 71 degrees in each.

4 Idle current at the other corners
===================================

The idle_current row is specified at the typical corner alone, so continuous
integration runs the idle bench there only (32.9 uA). ``make bench BENCH=idle
CORNER=slow_cold`` and ``CORNER=fast_hot`` gave 26.6 uA and 46.8 uA.

5 Cases of the later plan reading
=================================

Two cases were run on scratch copies of the project with the sequencer RTL
changed back to the plan's first behaviour, and the RTL rebuilt.

.. list-table::
   :header-rows: 1

   * - Case
     - Change to the RTL
     - Bench, corner
     - Result
   * - W1
     - WAKE of 10 cycles
     - wake, typical
     - 14.3 us from the PD_REQ fall to 1% of the high-range current, against
       8.3 us with 4 cycles and the 10 us limit
   * - W2
     - reset enters SHORT with PD low
     - pulse_low, typical
     - 0.045% charge mismatch, the same as with the fix, because the reference
       started from the bench's initial operating point; the failing order
       (channel asleep, then a one-cycle reset and FIRE) was not simulated

6 Not run yet
=============

The following records of the plan have not been made: the pulse bench over
codes, ranges, WIDTH 10 and 100 and the fifth pulse of a 1 kHz train; the
300-sample DNL run; and a power-up with a 10 ms supply ramp.

7 Output stack at the highest VDDH, cold
========================================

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

8 Compliance with the wider bottom switches
===========================================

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

9 Drivers and VDD loss
======================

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

10 Supply currents with GNH and the detector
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
