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
