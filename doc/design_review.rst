.. ----------------------------------------------------------------------------
.. design_review.rst  Plan review findings and their coverage
.. ----------------------------------------------------------------------------

======================
tame-pulse plan review
======================

1 Findings
==========

Each finding below is a failing case of the plan, worked through with numbers
from the specification and the kit's model cards before the design was done.
The table gives the fix that went into the design and the bench, row or test
that covers it now. A row name refers to
``signoff/tame_pulse.toml`` or the locked limits it includes. Where coverage is
missing, the entry says so and the item is listed in ``signoff/pending``.

The first table holds the findings R1 to R10, which were fixed in the plan
before any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - FIRE on the edge after PD release started PHASE1 2 us later, before the
       current had settled, so the first pulse of a train lost about 3% of its
       cathodic charge.
     - high
     - A WAKE state with BUSY high after PD release; a FIRE during WAKE is
       served when WAKE ends (WAKE was later shortened to 4 cycles, see W1).
     - pulse bench (fired right after PD release) with the charge_mismatch rows
       at every corner; ``tests/test_seq.py`` checks in Icarus, on the RTL and
       on the gate netlist, that EN rises only after the whole WAKE state. The
       locked sequencer_bench row is not built yet.
   * - R2
     - PD_REQ in PHASE1 left one phase's charge on the electrode and opened the
       short; a FIRE in GAP stacked a new PHASE1 and drove E2 above VDDH.
     - high
     - FIRE is ignored while a pulse runs, PD_REQ is acted on only in SHORT,
       both top switches are on in SLEEP.
     - stop bench with the rows stop_double_layer, stop_e1_peak, stop_e2_peak,
       stop_extra_phases and stop_sleep_after_pulse; ``tests/test_seq.py``
       raises FIRE and PD_REQ in every state.
   * - R3
     - The compliance headroom was budgeted at slow_cold, but fast_hot with
       VDDH at 4.5 V needs 1.43 to 1.57 V of the 1.50 V left by a 3.0 V load.
     - high
     - Headroom budgeted at fast_hot and 1.4 mA: top switch at most 110 Ohm,
       bottom switch at most 150 Ohm, mirror 0.85 V.
     - compliance row at every corner; the bench prints each output device's
       Vds minus Vdsat. The ss, 85 C, low-resistor crossing was run once on a
       scratch copy of the bench (``doc/records.rst``).
   * - R4
     - The 1 MHz clock ran in power-down and the sleep benches ran the
       sequencer in d_cosim, which draws no supply current.
     - high
     - The sequencer clock is gated by sky130_fd_sc_hd__dlclkp in power-down,
       with only the synchronisers clocked.
     - idle and sleep benches run the Yosys netlist of kit cells at transistor
       level with the clock running (idle_current, power_down_current).
   * - R5
     - At code 1 of the low range the mirror gate needed 1.9 us to charge, so
       PHASE2 after a short GAP started from a half-charged gate.
     - high
     - Every EN-low state parks the mirror gate and the boost loop at their
       power-down voltages.
     - pulse_low bench with the row charge_mismatch_low at every corner. The
       sweep over codes, ranges and WIDTH has not been run.
   * - R6
     - With 100 to 300 ns top-switch edges the two phases' swap charges
       differed by 0.04 to 0.18% of the phase charge.
     - medium
     - Top switches swap with matched edges of at most 20 ns; the slow
       controlled edges are on the bottom switches, which switch at zero
       current.
     - pulse bench prints each phase's swap charge; row swap_difference
       (at most 0.05%); drivers bench prints the edge times.
   * - R7
     - A 4 um2 DAC unit spreads 2.2% and fails the DNL row in 8 to 13% of
       20-sample runs.
     - medium
     - DAC unit area at least 8.5 um2.
     - dnl row with 20 mismatch samples. The 300-sample record has not been
       run.
   * - R8
     - The IREF_BOOST sink in tp_ref had its drain on a VDDH node, so a 1.8 V
       device there would see 5.5 V in power-down.
     - medium
     - Every device that can reach a VDDH net is a g5v0d10v5 device.
     - sleep bench, which also ramps VDD down with VDDH present, with the row
       thin_oxide_stress (at most 1.98 V across any 1.8 V device of the
       channel).
   * - R9
     - The charge rows named 1 mA, which slow_cold cannot reach.
     - medium
     - The rows are at code 63 of the high range, 1 mA nominal.
     - pulse bench prints full_scale_ua at each corner.
   * - R10
     - On the low range a WIDTH above 100 let E2 rise up to 0.2 V above VDDH.
     - low
     - WIDTH is clamped to 100 cycles on both ranges.
     - ``tests/test_seq.py`` checks the clamp; stop bench prints the
       bridge-node peaks.

The second table holds the cases W1 to W4, found later in the plan. W1 was
shown on transistors with a scratch copy of the RTL that kept 10 WAKE cycles,
and W4 in Icarus; W2 and W3 rest on the plan's own timing and sizing and were
not shown to fail in simulation (``doc/records.rst``, section 4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - W1
     - With 10 WAKE cycles, PHASE1 of a waiting FIRE starts 12 us after PD
       falls, plus two or three synchroniser cycles after PD_REQ falls, so the
       10 us wake limit cannot be met. A wake bench that drives PD directly
       would hide it.
     - high
     - WAKE lasts 4 cycles, so EN rises 5 us after PD falls.
     - wake bench runs the sequencer and measures from the fall of PD_REQ to
       the load current, both ranges (8.3 us at every corner; 14.3 us at
       typical with 10 WAKE cycles).
   * - W2
     - Reset entered SHORT directly, so a FIRE after reset started PHASE1
       before the reference had settled; and a slow supply ramp gives the
       start-up capacitor too little current to start the reference.
     - high
     - RST_N holds PD asserted and the sequencer leaves reset through SLEEP and
       WAKE, so every start goes through the PD-release kick.
     - ``tests/test_seq.py`` fires straight after reset in Icarus; pulse_low
       fires straight after reset on transistors. The 10 ms supply ramp has
       not been simulated.
   * - W3
     - No bench ran the level shifters at VDD 1.62 V with VDDH 5.5 V, where a
       thin NMOS drive must overpower a PMOS with the whole of VDDH.
     - medium
     - Shifter sized for that crossing.
     - drivers bench with the row shifter_crossing at VDD 1.62 V, VDDH 5.5 V
       and 0 C at every corner; slow NMOS with fast PMOS was run once on a
       scratch copy of the bench (``doc/records.rst``).
   * - W4
     - A one-cycle FIRE right after PD_REQ fell was lost in the synchroniser
       with no sign, because BUSY was not defined then.
     - medium
     - FIRE and its settings are held until BUSY rises; BUSY is low in SLEEP
       and FIRE is sampled from the first WAKE cycle.
     - ``tests/test_seq.py`` gives FIRE at each of the first cycles after
       PD_REQ falls; the wake bench raises FIRE during sleep.
