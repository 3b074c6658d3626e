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
     - pulse_low bench with the row charge_mismatch_low at every corner.
       ``make sweep`` over codes, ranges, WIDTH and GAP keeps every 100 us
       pulse within 0.05% over the bottom-switch windows
       (``doc/records.rst``, section 16).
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
     - dnl row with 20 mismatch samples; ``make dnl300`` gives at most
       0.376 LSB over 300 samples (``doc/records.rst``, section 10).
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
       fires straight after reset on transistors. ``make ramp`` runs the 10 ms
       VDD ramp with RST_N low and a 1 ms ramp with RST_N high on the whole
       channel, and the pulse after each is normal (``doc/records.rst``,
       section 20).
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

2 First-cut review
==================

The first transistor cut was read as netlists and waveforms, its benches were
run again at single corners, and its measurement code was tried with planted
slips. The findings C1 to C14 and the fix and coverage of each are given in
the following table. Every figure is from the schematic unless it says
extracted, and every run named here can be made again from the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - C1
     - With the bottom-switch gates at VDDH, M followed the low-side
       electrode in PHASE1 and sat near 3.35 V in PHASE2, so the output
       cascodes carried up to 3.6 V and their substrate current added to the
       load current (0.135% at ff, 0 C, VDDH 5.5 V).
     - high
     - The bottom-switch gates swing to GNH, one PMOS diode below VDDH
       (tp_drvbias), so a saturated bottom switch is the upper cascode and
       holds M near 2.8 V and splits the stack's drain-source voltage
       between the switch and the output cascode (the largest of each at
       every corner is given in the datasheet, section 4.3). The bottom
       switches are 80 um wide for the compliance at VDDH 4.5 V.
     - output bench with the row output_resistance (0 C, VDDH 5.5 V, every
       corner, at least 10 Mohm, figures in the README's results table), rows charge_mismatch_cold_high and
       charge_mismatch_cold_high_stretch, compliance at every corner. Without
       GNH (``make scratch-gate-level-output`` and ``make
       scratch-gate-level-pulse``, fast_hot) the output resistance is
       0.23 Mohm and the mismatch 0.200% (``doc/records.rst``, section 11).
   * - C2
     - The bottom-switch drivers were sized against an ideal 0.56 pF, and in
       the channel the edges took 28 to 30 ns.
     - medium
     - Drivers loaded by tp_bridge and its wire loads, slow stage resized
       (PMOS 0.42/15 from GNH, NMOS 0.42/20 with three always-on 0.42/20 in
       series), hold clamp rechecked (under 0.08 V). The drivers bench sinks
       the phase current through the real reference, DAC, mirror and booster.
     - rows bottom_edge_fastest and bottom_edge_slowest on the real load,
       rows channel_bottom_edge_fastest and channel_bottom_edge_slowest on the
       pulse bench (``measure.py gates``). Shown failing by ``make
       scratch-driver-load`` and ``make scratch-driver-load-pulse`` (31 to
       55 ns).
   * - C3
     - The compliance and boost_loop benches took the reference's on state
       from .op, which can land in the zero-current state, and nothing bounded
       their current.
     - medium
     - Own rows on each bench's current: compliance_full_scale and
       boost_loop_full_scale (600 to 1400 uA) and boost_loop_low_current
       (0.95 to 2.22 uA, the full-scale bounds scaled to one low-range LSB).
       The level start-up of tp_ref also removes the zero-current solution.
     - The rows are seen failing with the reference held in its zero state
       (``make scratch PATCH=tests/scratch/reference_zero_state.patch
       BENCH="compliance boost_loop"``, ``doc/records.rst``, section 15).
   * - C4
     - The stop rows could not see a missing short, because the E1 and E2
       peaks came from the start of the pulse and the double layer held only
       1.3 mV before any short.
     - high
     - The stop bench moves 50 nC onto the double layer in the gap (0.5 V),
       so only the short in sleep can bring it under 50 mV, and the peaks are
       taken after sleep is entered.
     - stop rows. With both top switches off in sleep (``make scratch
       PATCH=tests/scratch/stop_no_short.patch BENCH=stop``) the double
       layer stays at 481 mV and E1 peaks 0.36 V above VDDH at typical
       (``doc/records.rst``, section 15).
   * - C5
     - The unit tests of the stop figures passed with three planted slips,
       and a phase still running at the end of the run counted as none.
     - high
     - Phases are counted by the rising edges of SN1 and SN2, and a second
       phase that never ends counts as running at sleep.
     - ``tests/test_measure.py``: an extra phase, a phase running at the end,
       sleep before PHASE2 ends, two sleep entries, peaks before sleep, and
       missing or garbled stop and wake files.
   * - C6
     - The order asleep, one-cycle RST_N, then FIRE had not been simulated
       with the reference off.
     - medium
     - The reset bench starts asleep with the reference off, releases PD_REQ,
       pulses RST_N for one cycle and fires code 1 of the low range.
     - Own row charge_mismatch_reset at every corner. With the first plan's
       reset (``tests/scratch/reset_to_short.patch``) the bench gives about
       the same figure (0.044% against 0.049% at typical), because that
       reset releases PD and kicks the reference 5 us before PHASE1. The row
       guards the order but cannot tell the two resets apart.
   * - C7
     - The pulse sweep, the 300-sample DNL run and the stress inside the
       sequencer's kit cells were named only in documents.
     - medium
     - ``make sweep`` runs codes 1, 2, 32 and 63 of both ranges with WIDTH 1,
       10 and 100 and GAP 0 and 255; ``make dnl300`` the 300 samples; the
       kit-cell stress is a scratch copy of the sleep bench.
     - ``doc/records.rst``, sections 10, 16 and 17. The sweep found short
       low pulses unbalanced (code 2 of the low range at WIDTH 1, 4.7%), and
       they stand in ``signoff/pending``. The 300 DNL samples stay within
       0.376 LSB. The kit-cell stress at slow_cold is 1.63 V.
   * - C8
     - The README's results table applied the limits itself and called a row
       with no values "not built, pending".
     - medium
     - ``doc/results_table.py`` takes each row's status from the spec items of
       signoff's report.json.
     - ``tests/test_results_table.py``
   * - C9
     - The DAC, range and reference benches loaded IDAC with one 20/1 diode
       and IREF_BOOST with one small diode.
     - medium
     - range, dnl and ref_start load IDAC with tp_mirror and IREF_BOOST with
       tp_boost (PDH from tp_lvlshift), with the channel's wire loads and M
       into 2 kOhm from VDDH.
     - rows reference_startup, reference_dip_recovery, dnl,
       range_ratio_stretch and full_scale_mismatch.
   * - C10
     - The stress figure dropped a NaN device silently, missed the kit cells'
       special thin-oxide models, and did not check the last time point.
     - medium
     - stress.py fails on a value that is not finite, covers the special
       nfet, pfet and SRAM models, and checks each raw file's last time
       against --end.
     - ``tests/test_stress.py``
   * - C11
     - Several recorded figures came from scratch copies that nobody could run
       again.
     - medium
     - Every recorded figure names a make target, or a committed patch in
       ``tests/scratch/`` that ``make scratch`` applies to a copy. Figures
       whose run could not be made again were taken out.
     - ``doc/records.rst``
   * - C12
     - A VDD dip while awake might leave tp_ref in its zero state until the
       next PD cycle.
     - medium
     - Simulated at slow_cold, VDD to 1.0 V for 10 us: the first cut recovered
       in 0.85 us (``make unfixed-dip``). tp_ref now has a level start-up that
       needs no edge and recovers in 0.83 us.
     - row reference_dip_recovery, seen failing with ``make
       unfixed-dip_start`` and ``make unfixed-dip_event``.
   * - C13
     - A FIRE taken in the first cycle of SHORT left a 1 us short between
       pulses, so back-to-back pulses pumped the double layer up.
     - medium
     - After a pulse the short lasts at least 32 cycles before FIRE is taken,
       which removes a quarter of the double-layer voltage (time constant
       about 110 us).
     - rest bench with the own row rest_residual (4.4 mV at typical). Without
       the rest (``tests/scratch/no_rest.patch``) the steady state is
       127.3 mV. ``tests/test_seq.py`` checks the 32-cycle rest on the RTL and
       on the gate netlist.
   * - C14
     - A whole clean-clone run took 275 CPU-minutes, mostly in the pulse,
       stop and sleep decks.
     - medium
     - The sequencer clock, which reaches only the RTL, is a digital event in
       place of an analog clock through a kit buffer, and the pulse decks step
       at up to 200 ns (``doc/failures/bench_cosim_time_reversal.rst``).
     - Met. A clean-clone ``.ci/run`` of commit 6e4e6dd took 24.0 minutes
       and 169 CPU-minutes, after the sleep bench became one 13 us run, the
       range and dnl benches operating points, the loss, ref_start and
       drivers benches longer steps, and the own rows were ordered with the
       longest benches first (``doc/records.rst``, section 18).

3 Review of the output-stage change
===================================

The change of C1 (bottom-switch gate level GNH, wider bottom switches) and
the safe state without VDD were reviewed before they were built, from the
specification and the changed plan alone, with the kit's models and ideal
stand-ins for the parts not yet sized. The findings and their outcome are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - A1
     - A VDD loss detector drawing 0.2 uA from VDDH took the power-down
       budget of the plan to 1.05 uA.
     - medium
     - The detector's pull-up is starved. The power-down current is judged
       as measured.
     - power_down_current, 0.259 uA at fast_hot and 85 C, of which 0.154 uA
       from VDDH (``doc/records.rst``, section 14).
   * - A2
     - GNH parked at VDDH in power-down and pulled down by a 1 uA sink might
       not settle within WAKE, so PHASE1 of the first pulse would start with
       M 0.7 V higher than PHASE2.
     - medium
     - The GNH sink is its own stack gated by PDH_B, with a 20/1 diode and a
       1.8 pF capacitor.
     - drivers bench prints GNH at ARM1 and at the end of the run (under
       0.01 mV apart); the pulse bench fires straight after PD release
       (charge_mismatch at every corner).
   * - A3
     - If the GNH sink were parked with the boost loop in every EN-low state,
       GNH would creep up during SHORT and start PHASE1 high.
     - low
     - The GNH bias stays on in every state but SLEEP.
     - as A2
   * - A4
     - The plan's 2.5 V across each device of the stack is optimistic; the
       cascode sees 2.6 to 2.8 V at ff and 5.5 V.
     - low
     - The figure is stated as measured (at most 2.65 V) and the diode sized
       for it.
     - output bench prints the largest drain-source voltage of the cascodes
       and of the switch (``doc/records.rst``, section 11).

The review also named a slow VDD ramp with RST_N left high, where the VDD
loss detector releases the shifters before the sequencer is reset. The ramp
bench shows the channel safe through it in simulation, but the kit flops can
power up in a phase state that d_cosim does not model, so RST_N must be held
low until VDD is within its range (README, section 3).

4 Signed-off review
===================

The channel as signed off was read again as netlists, layouts, waveforms,
the model and the sequencer, with short runs on scratch copies. Its rows all
passed, and the findings below are faults that no row could see. The
following table gives each with its fix and the row, test or planted patch
that fails without the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - V1
     - A flop state reached without reset, in PHASE1 with the count past
       WIDTH, kept EN, SP2 and SN1 on for ever, because every end test was
       an equality and the count saturates.
     - high
     - Every end test is ``>=`` on a sum that cannot wrap, the width is
       clamped to 100 where it is used as well as where it is latched, an
       illegal state code goes to SHORT, and the clock gate stops the clock
       only in the SLEEP code (a stray code with PD and EN set had held EN
       while PD_REQ was high).
     - seq_start bench: 5120 starts from every state code with extreme
       counter and latch values and no reset, on the RTL and on the kit-cell
       netlist. Own rows sequencer_start_enable and sequencer_start_load_path
       (at most 108 cycles, 101 now); planted fault fault_phase_end (the old
       equality, 600 cycles).
   * - V2
     - TAIL2, SLEEP, a quick WAKE and ARM1 fired the next pulse after 8
       shorted cycles, because the rest flag cleared outside SHORT. The
       sequencer bench passed it, since its reference model copied the
       RTL's rule.
     - high
     - A rest counter counts every shorted cycle through SHORT, SLEEP and
       WAKE, the clock runs in SLEEP until the rest is complete, WAKE holds a
       waiting pulse until then, and a reset clears it. ``sim/seq_model.py``
       is written from the datasheet's state and switch tables.
     - Own rows sequencer_rest (smallest shorted span between TAIL2 and the
       next ARM1, at least 32 cycles) and sequencer_period (margin on the
       datasheet's minimum pulse period, at least 0); planted fault
       fault_rest (the old rule, 7 cycles).
   * - V3
     - Hold was met only because the flow set the minimum input delay equal
       to the maximum (200 ns). With a minimum of 0 every data input failed
       hold by 0.41 to 0.94 ns, and FIRE reached the state and the settings
       latches with no synchroniser.
     - medium
     - The flow constrains the inputs from a minimum delay of 0 and repairs
       hold (88 hold buffers). The datasheet states a synchronous interface:
       the host launches FIRE, CODE, RANGE, WIDTH and GAP from CLK, because a
       synchroniser on FIRE would move the cycle timing of every analog
       bench.
     - sequencer_hold_slack (0.105 ns at the fast corner with the real
       minimum delay); own row sequencer_routed, the routed netlist running
       the bench stimulus with slow and fast delays and the inputs launched
       0 and 200 ns after the edge (39954 failures on the copy
       ``tests/scratch/input_hold_from_max_delay.patch``).
   * - V4
     - The model rows could not see charge imbalance: model_agreement judges
       the charge per phase, which an ideal model matches, and a model with
       0.9% added to PHASE2 passed both model rows. The residual was read
       before the last short, mismatch and noise never entered a train, the
       short left out the switches and the gap was 5 us.
     - high
     - Each phase gets its own current and output resistance over the load
       window it sees, from operating points at the corner; the low range has
       edge charges of its own; the gap is the RTL's 9 us, the short includes
       both top switches, the DAC spread comes from 12 fixed-seed samples and
       is drawn once a train, the .noise estimate is drawn per pulse, and the
       residual is read after the last short. The low range's edge charges
       have a fixed part and a part per ampere (second attempt at the row).
     - Own row model_balance (the model's PHASE2 - PHASE1 against the
       transistors' at code 63 with 100 us phases and at code 31 high and
       code 6 low with 50 us phases, at most 0.01% of the phase charge) at
       every corner; planted fault fault_model_phase2 (2.87%); the ideal
       model (``tests/scratch/model_ideal.patch``) gives 0.0125% at code 6
       of the low range (``doc/records.rst``, section 23).
   * - V5
     - The booster's current-source pairs were ABBA in one diffusion and the
       mirror's rows one diffusion each, so matched fingers had unequal
       distances to their diffusion ends. With the kit's stress model this
       gave the booster a 44 mV offset and the mirror a 2.95 to 3.24% gain
       error, which the extraction cannot see because it writes no sa or sb.
     - high
     - Every matched unit is an island of its own, pairs are mirror-image
       islands AB and BA, and the mirror's units sit in common centroid in
       both axes. Every matched group now has one pair of diffusion-end
       distances, and every finger lies at least 2.67 um from an nwell edge
       (the kit's g5v0d10v5 models have no well-proximity parameters).
     - ``layout/matching.py`` in ``make test`` measures sa, sb and the well
       distance of every finger of each matched group from the GDS and fails
       on any difference. ``tests/test_matching.py`` applies the old booster
       pairs (``tests/faults/boost_pairs_abba.patch``) and one-diffusion
       mirror rows to copies and sees the check fail. The missing stress
       parameters stand in ``signoff/pending`` as layout_stress, with a
       reason that starts with 'tool:'.
   * - V6
     - M and X left the mirror's cascode row through two via2 cuts
       (0.50 mA a cut), the common source line was strapped at one side,
       and with wire resistance the gain moved by +0.137%.
     - medium
     - Lanes of 1.6 um with at least four via1 cuts a strip and eight via2
       cuts a lane, VSS lanes of 3.2 um over the units with met3 straps at
       both sides, a P+ ring on VSS around the unit and cascode rows, and an
       N+ ring on VDDH around the booster's PMOS.
     - DRC, LVS and the new fault_ring_net of ``signoff/tp_boost.toml``;
       ``make mirror-rc`` gives +0.030% with wire resistance
       (``doc/records.rst``, section 24).
   * - V7
     - The mirror parked IDAC at VSS whenever EN was low. At slow_cold and
       code 1 of the low range the load current settled within 1% only
       13.6 us after PD_REQ fell, and a short phase lost a third of its
       charge.
     - high
     - The park switch left tp_mirror. One unit of the present range in
       tp_dac holds the mirror gate at its level for code 1 while EN is low
       and the channel is awake, and IDAC goes to VSS in power-down only.
       measure.py prints an unsettled wake as a failing figure.
     - Own rows wake_low_code (at most 10 us) and low_code_charge (10 us
       phases at codes 1 and 6 of the low range within 2% of the code times
       a 63rd of the full scale of the same run) at every corner. Without
       the fix (``make scratch-idac-park``) they give 13.59 us and 34.3% at
       slow_cold (``doc/records.rst``, section 25).
   * - V8
     - A double layer 25 to 30% under 100 nF lifts E2 0.2 to 0.45 V above
       VDDH at the start of PHASE2, and the statement of at most 2.65 V
       across an output-stack device held at 0 C only.
     - medium
     - The datasheet gives the smallest double layer, T/(Rs + Ron), and the
       largest drain-source voltage of each output-stack device at each
       corner from the pulse and pulse_low benches.
     - The pulse and pulse_low benches print the bridge-node peaks and the
       stack voltages at every corner; ``make electrode CORNER=fast_hot``
       puts 0.225 V on E2 into 80 nF (``doc/records.rst``, section 27;
       datasheet, section 3.1).
   * - V9
     - With VDD absent and VDDH ramping at 0.5 V/us, LOST fell at VDDH
       2.5 V and returned 2 us after the ramp, so both top switches were off
       for 4.1 us and the electrode floated. The hysteresis was 25 to 30 mV.
     - medium
     - A 100 fF capacitor from VDDH carries the detector's input up with the
       ramp, and a feedback device shorts the last eight of its 32 pull-up
       devices while LOST is asserted, which gives 0.13 to 0.15 V of
       hysteresis.
     - Own rows top_off_without_vdd (longest time either top switch is off
       during and after the ramp, at most 0.5 us) and loss_hysteresis (at
       least 0.1 V) at every corner. Without the fix (``make
       scratch-loss-hold``) they give 4.14 us and 0.029 V at typical
       (``doc/records.rst``, section 26).

The lesser notes of the review were handled as given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Note
     - Outcome
   * - "The same guard at every edge" does not hold in the RTL.
     - The datasheet (section 5) states the real rule: the bottom switches
       move only with EN low on both sides, the top switches only where EN
       does not change, and two edges carry no dead time by design (the swap
       that starts a phase, and TAIL2 to SHORT, where EN has been low for a
       cycle). Own row sequencer_guard.
   * - d_cosim runs the RTL, and the routed netlist is checked only
       functionally.
     - The routed netlist now runs the bench stimulus with its slow and fast
       delays (row sequencer_routed). Interconnect delays of up to 0.02 ns
       are left out, because Icarus cannot read them.
   * - The low-range train reuses the edge charges of the 1 mA pulse.
     - The low range takes its edge and swap charges from its own pulses, a
       part that no current carries and a part per ampere, fitted from 20 us
       pulses at codes 63 and 12 of the low range.
   * - doc/layout.rst gives the input-pair halves as 1/8 and an
       extracted-channel table from the first-cut blocks.
     - Rewritten for the present layouts, with the 0.5/8 halves.
   * - C1's coverage quotes 14.1 Mohm where CI gives 13.94 Mohm.
     - The entry now refers to the README's results table.
   * - The edges bench's stress post has no ``--end``.
     - It now has ``--end 50e-6``, and the deck saves every node of the new
       park unit (a missing node fails the post).
   * - Records sections 20 and 21 predate the present detector.
     - ``make dip`` (typical and slow_cold) and the ramp_high bench were run
       again on the present detector and IDAC park. The 10 ms ramp bench
       still stops at 10.155 ms with an Icarus time reversal and was not run
       again (``doc/records.rst``, sections 20 and 21).
   * - The DAC-sink cascode in tp_ref has 0.16 V of drain-source voltage at
       slow_cold, and the ss, 0 C, low-resistor crossing is not run.
     - The crossing ss_rlow_cold was added to ``sim/crossings.toml`` and
       ``make crossings CROSSING_CORNERS=ss_rlow_cold CROSSING_BENCHES="range
       ref_start"`` meets every row there (full scale 1015 uA, ratio 9.919,
       start-up 3.43 us, dip recovery 0.61 us). The cascode is unchanged,
       because tp_ref is redesigned on res_high_po in the next step.
   * - The VDD nwell under the thick-oxide marker is not tagged as a
       low-voltage net.
     - Every nwell now carries its net label. Magic counts a well as high
       voltage from its thick-oxide devices and the kit has no low-voltage
       tag for it; the VDD well sits 2.5 um from the VDDH well, where rule
       nwell.8 asks for 2.0 um.
   * - Antenna and density rules are not run.
     - ``make antenna`` runs Magic's antenna check on both drawn blocks in
       ``make test`` (no error). Density is not run, because its rules apply
       to the filled chip area and not to a block of a few thousand um2.
   * - LOST levels, the DNL rows and the 100 us balance read wider than
       measured.
     - Narrowed: LOST levels at the sign-off corners, each at its own VDDH;
       dnl and inl of IDAC, not the load; 0.05% over the bottom-switch
       windows.

The reruns of the supply dip and collapse found one effect that no row
judges: while LOST is high and VDD is still above about 0.8 V, a level
shifter whose input disagrees with its forced level draws about 0.12 mA from
VDDH (up to 0.38 mA in all), because both outputs are pulled towards VSS.
The bridge stays in its safe state throughout. It lasts only through a
supply event and is recorded in ``doc/records.rst``, section 21.
