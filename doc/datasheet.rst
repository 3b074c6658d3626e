.. ----------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the tame-pulse stimulator channel
.. ----------------------------------------------------------------------------

====================
tame-pulse datasheet
====================

1 Description
=============

tame-pulse is a single-channel biphasic current stimulator for an
intraspinal electrode on SKY130 (sky130A). It runs from a 1.8 V core supply
(VDD) and a 5 V output domain (VDDH), has full scales of 100 uA and 1 mA
selected by RANGE, and sets the amplitude with a 6-bit code. The anodic and
cathodic phases are driven by the same mirror at the same code, so their
charges are equal without trim. Between pulse trains the channel powers
down completely.

A subthreshold delta-VGS/R reference (tp_ref) feeds a binary-weighted PMOS
current DAC (tp_dac). The DAC current enters an NMOS mirror of gain 10
(tp_mirror), whose output cascode is held by a folded-cascode boost
amplifier (tp_boost) so that the output drain follows the input drain. The
mirror sinks the stimulation current through an H-bridge of 5 V switches
(tp_bridge). The bottom switches are driven to GNH, about one PMOS threshold
below VDDH, so a saturated bottom switch is the upper cascode of the output
stack. A synchronous sequencer (tp_seq) runs the pulse, and level shifters
(tp_lvlshift) and gate drivers (tp_gatedrv) carry its outputs to the
bridge. A detector in tp_drvbias asserts LOST while VDD is absent, which
turns the bottom switches off and the top switches on.

The block diagram is shown below.

::

    VDD 1.8 V                                                     VDDH 5.0 V
    tp_ref --IREF_DAC--> tp_dac --IDAC--> tp_mirror <--VG-- tp_boost
      |                  D[5:0] RANGE EN    x10              |     SP1    SP2
      +--IREF_BOOST-----------------------------------------+      |      |
                                               M ------------------ E1-load-E2
                                                                   SN1    SN2
    tp_seq (1 MHz) --> tp_lvlshift --> tp_gatedrv --> SP1 SP2 SN1 SN2
                         ^ CLR/SET        ^ GNH
                         +---- LOST ---- tp_drvbias

2 Ports
=======

The ports of the channel are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - CLK
     - in
     - VDD
     - 1 MHz clock
   * - RST_N
     - in
     - VDD
     - asynchronous reset, low active, which holds power-down and leaves it
       through WAKE
   * - PD_REQ
     - in
     - VDD
     - power-down request, synchronised, taken only between pulses
   * - FIRE
     - in
     - VDD
     - pulse request with CODE, RANGE, WIDTH and GAP, launched from CLK and
       held until BUSY rises
   * - CODE[5:0]
     - in
     - VDD
     - amplitude code
   * - RANGE
     - in
     - VDD
     - 1 selects 1 mA and 0 selects 100 uA full scale
   * - WIDTH[7:0]
     - in
     - VDD
     - phase length in cycles, clamped to 100, where 0 fires nothing
   * - GAP[7:0]
     - in
     - VDD
     - interphase gap of GAP + 1 cycles
   * - BUSY
     - out
     - VDD
     - high during wake and from a taken FIRE to the end of the pulse
   * - E1, E2
     - out
     - VDDH
     - electrode terminals
   * - VDD, VDDH, VSS
     - supply
     -
     - core supply, output supply and ground

RST_N must be held low at power-up until VDD is within its range, because
tp_seq has no power-on reset of its own.

3 Operating conditions
======================

The channel is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - VDDH
     - 4.5
     - 5.0
     - 5.5
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - CLK frequency
     -
     - 1
     -
     - MHz

The three sign-off corners of ``signoff/tame_pulse.limits.toml`` are given in
the following table. Every figure of section 4 is given at each of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - VDD (V)
     - VDDH (V)
     - Temperature (C)
   * - typical
     - tt
     - typical
     - 1.80
     - 5.0
     - 27
   * - slow_cold
     - ss
     - high
     - 1.62
     - 4.5
     - 0
   * - fast_hot
     - ff
     - low
     - 1.98
     - 5.5
     - 85

3.1 Electrode
-------------

The channel is specified into the electrode model of 1 kOhm spreading
resistance (Rs), 100 nF double-layer capacitance (Cdl) and 1 MOhm faradaic
resistance. At the start of PHASE2 the double-layer voltage that PHASE1 left
adds to E2, which then lies at about I·(T/Cdl - Rs - Ron) relative to VDDH,
where Ron is the on-resistance of the conducting top switch (at most
110 Ohm). No bridge node rises above VDDH if

    Cdl >= T / (Rs + Ron)

whatever the current. The following table gives the smallest double layer
for some phase lengths with Rs of 1 kOhm and Ron of 100 Ohm.

.. list-table::
   :header-rows: 1

   * - Phase length T (us)
     - Smallest Cdl (nF)
   * - 100
     - 91
   * - 50
     - 45
   * - 20
     - 18
   * - 10
     - 9.1

A smaller double layer lifts E2 above VDDH by I·(T/Cdl - Rs - Ron) and
forward-biases the drain of the top switch on that side. Into 80 nF, code 63
of the high range with 100 us phases at fast_hot (1.24 mA) lifted E2
0.225 V above VDDH, against 0.19 V from the expression (``make electrode
CORNER=fast_hot``, schematic with tp_mirror and tp_boost extracted, commit
given in ``doc/records.rst``, section 27).

4 Electrical characteristics
============================

The following table gives every row of ``signoff/tame_pulse.toml`` and its
limits file with its figure at each corner and the status that
``signoff run`` gave it. A condition overrides the corner's own setting, and
a mismatch row gives the range over its fixed-seed samples. Open means that
the row failed and is listed in ``signoff/pending`` (section 8). In every
transistor bench tp_mirror and tp_boost are simulated from their extracted
layouts (capacitance only) and every other block from its schematic, with
estimated wire loads between blocks. The residual, model_agreement and
model_balance rows come from the Python model, and the sequencer rows from
its RTL, its kit-cell netlist and its routed gates. The table is written by ``doc/datasheet_table.py`` from the
build folder of a whole sign-off run (``python3 doc/datasheet_table.py
build/signoff/tame_pulse doc/datasheet.rst`` after ``make test``), and its
first comment names the folder that it was written from.

.. electrical
.. generated by doc/datasheet_table.py from /tmp/ci/main/build/signoff/tame_pulse/spec/values.csv and /tmp/ci/main/build/signoff/tame_pulse/report.json; do not edit by hand

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Condition
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Netlist
     - Status
   * - charge_mismatch
     - pulse.charge_mismatch_pct
     -
     - at most 0.5 %
     - 0.001927
     - 0.00149
     - 0.005191
     - extracted mirror and booster
     - pass
   * - charge_mismatch_mismatch
     - pulse.charge_mismatch_pct
     - 10 samples
     - at most 0.5 %
     - 10 samples, 0.001443 to 0.002023
     -
     -
     - extracted mirror and booster
     - pass
   * - charge_mismatch_stretch
     - pulse.charge_mismatch_pct
     -
     - at most 0.2 %
     - 0.001927
     - 0.00149
     - 0.005191
     - extracted mirror and booster
     - stretch, pass
   * - full_scale_typical
     - pulse.full_scale_ua
     - typical only
     - at least 900, at most 1100 uA
     - 985.2
     -
     -
     - extracted mirror and booster
     - pass
   * - full_scale
     - pulse.full_scale_ua
     -
     - at least 600, at most 1400 uA
     - 985.2
     - 821.1
     - 1238
     - extracted mirror and booster
     - pass
   * - compliance
     - compliance.current_change_pct
     - VDDH 4.5 V
     - at most 1 %
     - 0.001808
     - 0.002369
     - 0.002921
     - extracted mirror and booster
     - pass
   * - boost_phase_margin
     - boost_loop.phase_margin_deg
     -
     - at least 45 deg
     - 70.85
     - 63.88
     - 72.98
     - extracted mirror and booster
     - pass
   * - dnl
     - dnl.dnl_lsb
     - 20 samples, DAC output current IDAC, not the load current
     - at most 0.5 LSB
     - 20 samples, 0.0493 to 0.3233
     -
     -
     - extracted mirror and booster
     - pass
   * - inl
     - dnl.inl_lsb
     - 20 samples, DAC output current IDAC, not the load current
     - reported LSB
     - 20 samples, 0.0399 to 0.1721
     -
     -
     - extracted mirror and booster
     - stretch, reported
   * - range_ratio_stretch
     - range.ratio
     -
     - at least 9.8, at most 10.2
     - 9.953
     - 9.932
     - 9.953
     - extracted mirror and booster
     - stretch, pass
   * - wake
     - wake.wake_us
     -
     - at most 10 us
     - 8.322
     - 8.317
     - 8.329
     - extracted mirror and booster
     - pass
   * - reference_startup
     - ref_start.start_us
     -
     - at most 10 us
     - 3.023
     - 3.559
     - 2.715
     - extracted mirror and booster
     - pass
   * - idle_current
     - idle.supply_ua
     - typical only
     - at most 100 uA
     - 40.86
     -
     -
     - extracted mirror and booster
     - pass
   * - power_down_current
     - sleep.supply_ua
     - 85 C
     - at most 1 uA
     - 0.1676
     - 0.136
     - 0.2484
     - extracted mirror and booster
     - pass
   * - residual
     - train.residual_mv
     -
     - at most 50 mV
     - 0.001198
     - 0.001032
     - 0.001571
     - model
     - pass
   * - model_agreement
     - train.charge_error_pct
     -
     - at most 1 %
     - 0.0005483
     - 0.0004167
     - 0.001229
     - model
     - pass
   * - sequencer_bench
     - seq_bench.failures
     - typical only
     - at most 0
     - 0
     -
     -
     - RTL
     - pass
   * - sequencer_reset
     - seq_reset.unknown_outputs
     - typical only
     - at most 0
     - 0
     -
     -
     - RTL and kit-cell netlist
     - pass
   * - sequencer_routing
     - seq_flow.router_violations
     - typical only
     - at most 0
     - 0
     -
     -
     - routed gates
     - pass
   * - sequencer_setup_slack
     - seq_flow.setup_slack_ns
     - typical only
     - at least 0 ns
     - 794
     -
     -
     - routed gates
     - pass
   * - sequencer_hold_slack
     - seq_flow.hold_slack_ns
     - typical only
     - at least 0 ns
     - 0.1053
     -
     -
     - routed gates
     - pass
   * - top_edge
     - drivers.top_edge_ns
     -
     - at most 20 ns
     - 0.7973
     - 0.825
     - 0.8558
     - extracted mirror and booster
     - pass
   * - top_edge_match
     - drivers.top_edge_mismatch_ns
     -
     - at most 2 ns
     - 0.004649
     - 0.02126
     - 0.008974
     - extracted mirror and booster
     - pass
   * - bottom_edge_fastest
     - drivers.bottom_edge_min_ns
     -
     - at least 100 ns
     - 157.3
     - 160.3
     - 142.2
     - extracted mirror and booster
     - pass
   * - bottom_edge_slowest
     - drivers.bottom_edge_max_ns
     -
     - at most 300 ns
     - 179.4
     - 225
     - 204.8
     - extracted mirror and booster
     - pass
   * - shifter_crossing
     - drivers.shift_delay_ns
     - VDD 1.62 V, VDDH 5.5 V, 0 C
     - at most 50 ns
     - 4.734
     - 5.454
     - 4.198
     - extracted mirror and booster
     - pass
   * - bottom_gate_without_vdd
     - drivers.bottom_gate_off_v
     -
     - at most 0.5 V
     - 0.2672
     - 0.2937
     - 0.2418
     - extracted mirror and booster
     - pass
   * - top_gate_without_vdd
     - drivers.top_gate_without_vdd_v
     -
     - at most 0.5 V
     - 3.113e-09
     - 2.16e-09
     - 6.377e-08
     - extracted mirror and booster
     - pass
   * - top_off_without_vdd
     - drivers.top_off_us
     -
     - at most 0.5 us
     - 0
     - 0
     - 5e-05
     - extracted mirror and booster
     - pass
   * - bottom_gate_after_collapse
     - drivers.bottom_gate_after_collapse_v
     -
     - at most 0.5 V
     - 3.633e-09
     - 3.226e-09
     - 2.678e-09
     - extracted mirror and booster
     - pass
   * - thin_oxide_stress
     - sleep.device_max_v
     -
     - at most 1.98 V
     - 0.3919
     - 0.4768
     - 0.2124
     - extracted mirror and booster
     - pass
   * - stop_double_layer
     - stop.double_layer_mv
     -
     - at most 50 mV
     - 0.06646
     - 0.06812
     - 0.07006
     - extracted mirror and booster
     - pass
   * - stop_e1_peak
     - stop.e1_peak_v
     -
     - at least -1, at most 0.3 V
     - 0.02702
     - 0.02761
     - 0.0283
     - extracted mirror and booster
     - pass
   * - stop_e2_peak
     - stop.e2_peak_v
     -
     - at least -1, at most 0.3 V
     - -1.974e-06
     - -2.072e-06
     - -2.222e-06
     - extracted mirror and booster
     - pass
   * - stop_extra_phases
     - stop.extra_phases
     -
     - at most 0
     - 0
     - 0
     - 0
     - extracted mirror and booster
     - pass
   * - stop_sleep_after_pulse
     - stop.sleep_after_pulse
     -
     - at least 1
     - 1
     - 1
     - 1
     - extracted mirror and booster
     - pass
   * - output_resistance
     - output.output_resistance_mohm
     - 0 C, VDDH 5.5 V
     - at least 10 Mohm
     - 22.96
     - 13.94
     - 31.92
     - extracted mirror and booster
     - pass
   * - charge_mismatch_cold_high
     - pulse.charge_mismatch_pct
     - 0 C, VDDH 5.5 V
     - at most 0.5 %
     - 0.002216
     - 0.002279
     - 0.002672
     - extracted mirror and booster
     - pass
   * - charge_mismatch_cold_high_stretch
     - pulse.charge_mismatch_pct
     - 0 C, VDDH 5.5 V
     - at most 0.2 %
     - 0.002216
     - 0.002279
     - 0.002672
     - extracted mirror and booster
     - stretch, pass
   * - channel_bottom_edge_fastest
     - pulse.bottom_edge_min_ns
     -
     - at least 100 ns
     - 161.6
     - 128.7
     - 157
     - extracted mirror and booster
     - pass
   * - channel_bottom_edge_slowest
     - pulse.bottom_edge_max_ns
     -
     - at most 300 ns
     - 182
     - 226.8
     - 183.4
     - extracted mirror and booster
     - pass
   * - swap_difference
     - pulse.swap_difference_pct
     -
     - at most 0.05 %
     - 0.001773
     - 0.0012
     - 0.001645
     - extracted mirror and booster
     - pass
   * - rest_residual
     - rest.residual_mv
     -
     - at most 50 mV
     - 4.395
     - 3.659
     - 5.73
     - extracted mirror and booster
     - pass
   * - charge_mismatch_low
     - pulse_low.charge_mismatch_pct
     -
     - at most 0.5 %
     - 0.04256
     - 0.01697
     - 0.03552
     - extracted mirror and booster
     - pass
   * - charge_mismatch_reset
     - reset.charge_mismatch_pct
     -
     - at most 0.5 %
     - 0.04179
     - 0.01835
     - 0.03671
     - extracted mirror and booster
     - pass
   * - compliance_full_scale
     - compliance.full_scale_ua
     - VDDH 4.5 V
     - at least 600, at most 1400 uA
     - 985.2
     - 821.1
     - 1238
     - extracted mirror and booster
     - pass
   * - boost_loop_full_scale
     - boost_loop.output_high_ua
     -
     - at least 600, at most 1400 uA
     - 985.2
     - 821.1
     - 1238
     - extracted mirror and booster
     - pass
   * - boost_loop_low_current
     - boost_loop.output_low_ua
     -
     - at least 0.95, at most 2.22 uA
     - 1.572
     - 1.313
     - 1.98
     - extracted mirror and booster
     - pass
   * - wake_low_code
     - wake_low.wake_us
     -
     - at most 10 us
     - 9.01
     - 9.101
     - 8.762
     - extracted mirror and booster
     - pass
   * - low_code_charge
     - low_codes.charge_error_pct
     - code_next [1, 6]
     - at most 2 %
     - 0.8231 / 0.1162
     - 1.293 / 0.1481
     - 0.7138 / 0.136
     - extracted mirror and booster
     - pass
   * - loss_margin
     - loss.loss_margin_v
     -
     - at least 0.1 V
     - 0.2177
     - 0.188
     - 0.2296
     - extracted mirror and booster
     - pass
   * - loss_release_headroom
     - loss.release_headroom_v
     -
     - at least 0.1 V
     - 0.1843
     - 0.1902
     - 0.2032
     - extracted mirror and booster
     - pass
   * - loss_hysteresis
     - loss.hysteresis_v
     -
     - at least 0.1 V
     - 0.1381
     - 0.1305
     - 0.1498
     - extracted mirror and booster
     - pass
   * - reference_dip_recovery
     - ref_start.dip_recovery_us
     -
     - at most 10 us
     - 0.7221
     - 0.7453
     - 0.702
     - extracted mirror and booster
     - pass
   * - thin_oxide_edges
     - edges.device_max_v
     -
     - at most 1.98 V
     - 1.317
     - 1.331
     - 1.592
     - extracted mirror and booster
     - pass
   * - full_scale_mismatch
     - range.full_scale_ua
     - 10 samples, slow_cold, fast_hot only
     - at least 600, at most 1400 uA
     -
     - 10 samples, 764.3 to 873.2
     - 10 samples, 1172 to 1297
     - extracted mirror and booster
     - pass
   * - model_balance
     - train.balance_error_pct
     -
     - at most 0.01 %
     - 0.001048
     - 0.001742
     - 0.001679
     - model
     - pass
   * - sequencer_start_enable
     - seq_start.en_high_cycles_max
     - typical only
     - at most 108 cycles
     - 101
     -
     -
     - configured
     - pass
   * - sequencer_start_load_path
     - seq_start.load_path_cycles_max
     - typical only
     - at most 108 cycles
     - 101
     -
     -
     - configured
     - pass
   * - sequencer_rest
     - seq_bench.rest_cycles_min
     - typical only
     - at least 32 cycles
     - 32
     -
     -
     - RTL
     - pass
   * - sequencer_period
     - seq_bench.period_margin_min
     - typical only
     - at least 0 cycles
     - 0
     -
     -
     - RTL
     - pass
   * - sequencer_guard
     - seq_bench.guard_violations
     - typical only
     - at most 0
     - 0
     -
     -
     - RTL
     - pass
   * - sequencer_routed
     - seq_flow.routed_failures
     - typical only
     - at most 0
     - 0
     -
     -
     - routed gates
     - pass

.. /electrical

4.1 Curves
----------

The curves below come from ``make plots``, which runs the output, dnl,
wake and train benches at the typical corner with ``signoff sim`` and draws
them with ``doc/plots.py``. tp_mirror and tp_boost are extracted layouts in
every transistor run. The output, DNL and wake curves were drawn on commit
065f545 and the train curve from the train bench of commit d15c2f7, and none
was drawn again after the IDAC park, the loss detector's hold, the
island layouts and the model's per-phase lines. The train curve in
particular shows the model of that commit, whose channel had one line for
both phases and no switches in the short, and ``doc/plots.py`` still builds
that simpler channel from the train bench's figures.

.. image:: pulse_typical.png

One pulse of code 63 of the high range with 100 us phases into the
electrode model comes from the pulse bench at the typical corner of the
clean-clone run of commit 0593b00 (``python3 doc/plot_pulse.py
build/signoff/tame_pulse/spec/pulse/typical doc/pulse_typical.png`` after
``make test``). EN rises one cycle before each phase while the top switches
still short the current past the load, the two phases carry equal charge,
and the electrode is shorted after the pulse.

.. image:: output_current.png

The output current at code 63 of the high range is shown against the load
voltage, with the load resistor swept from E2 to E1. The output bench runs
at the row output_resistance's own 0 C and VDDH 5.5 V, and the title gives
the lowest resistance over any 0.4 V of the sweep.

.. image:: dnl_typical.png

DNL and INL of the high range are those of the DAC output current IDAC,
which ``benches/dnl.sp`` reads where tp_dac feeds tp_mirror, and not of the
load current that tp_mirror delivers from it. They use the end-point fit of
``benches/dnl.py``.
The dnl rows are mismatch rows, so ``make plots`` runs the bench with 2
fixed-seed samples (``--samples 2``) and the curve is that of sample 1.

.. image:: wake_typical.png

The wake bench releases PD_REQ at 10.2 us with FIRE already raised, so the
high-range phase starts as early as the sequencer allows. The channel then
sleeps and wakes again at 100.2 us into the low range. The wake time is
counted from the release of PD_REQ to the load current within 1% of its
final value, into 1 kOhm.

.. image:: train_typical.png

The double-layer voltage at the end of every pulse of a 1000-pulse train at
1 kHz (code 63, high range, 100 us phases, GAP 5) comes from the Python
model with the parameters that the train bench fitted at the typical corner.
With the short between pulses the voltage stays at the leftover of one
pulse, which the faradaic leak during the two phases leaves. Without it the
leftover builds up with the 0.1 s time constant of the double layer and the
faradaic resistor.

4.2 Model
---------

The model (``model/stimulator.py``) gives the charge of each phase from the
mirror current at the code and range, lowered through the output resistance
by the load voltage that the phase sees, plus the edge and swap charge of the
phase. At code 63 of the high range with 100 us phases PHASE1 works against
1 to 2 V and PHASE2 against 0 to 1 V, so each phase has a line of its own,
drawn through the output stage's current at the two ends of its load window.
Between the phases the electrode floats for TAIL1, GAP + 1 cycles, ARM2 and
BYPASS2 (9 us at GAP 5). After TAIL2 it is shorted through the series
resistor and both top switches until the next pulse.

The edge charge of a low-range phase has two parts. Charge injection of the
bridge switches and the swing of the mirror output node do not depend on the
code. The delay between the bridge edges and the mirror current reaching or
leaving its level carries the phase current, so that part scales with the
code. The model takes both parts of each phase from short pulses at codes 63
and 12. At code 6 of the low range the edge charges are a few hundredths of
a pC against about 600 pC in a 50 us phase. The high range keeps the edge
charges of code 63.

Every parameter comes from block runs at the same corner, which the train
bench (``model/train_bench.py``) makes with signoff's header and netlist.
The runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck and setting
     - Gives
   * - sweeps
     - output stage operating points at codes 63 and 31 of the high range and
       63, 12 and 6 of the low range, in the switch states of both phases, and
       in SHORT with 10 mV across the electrode
     - each phase's current and output resistance, and the on-resistance of
       the two top switches in series
   * - pulse_short, pulse_short_low
     - pulse at code 63 with 20 us phases, high and low range
     - edge and swap charges of each range
   * - pulse_edge_low
     - pulse at code 12 of the low range with 20 us phases
     - change of the low-range edge charges with the phase current
   * - pulse
     - pulse at code 63 of the high range with 100 us phases
     - rows model_agreement and model_balance
   * - check_high, check_low
     - pulses with 50 us phases at code 31 of the high range and code 6 of
       the low range
     - row model_balance
   * - range
     - range deck
     - range ratio
   * - noise, noise_low
     - ``.noise`` of the range deck at code 63 of each range, Sparse solver
     - charge noise of each range, estimate
   * - units_0 to units_11
     - bit currents of the DAC with mismatch, 12 seeds from the corner's seed
     - DAC unit spread

The row model_balance takes the model's PHASE2 - PHASE1 at the three pulses
that the fit does not use, compares it with that of the transistors, and
gives the largest difference as a share of the phase charge. Its tolerance
of 0.01% is a fiftieth of the 0.5% balance limit. A finer tolerance would
judge the transistor runs rather than the model, because the low-range
difference moves by 0.0013% of the phase charge at typical between
transient tolerances of 1e-3 and 1e-4 (``doc/records.rst``, section 23). A model without output resistance and edge
charges gives no difference at all and misses the row at the low-range
point, and a model that adds 0.9% to PHASE2 misses it at every point while
it still meets model_agreement. The row model_agreement compares each
phase's charge at code 63 with 100 us phases.

A train runs 1000 pulses at 1 kHz at code 63. Its DAC error is drawn once
from the unit spread with the corner's seed, because the mismatch belongs to
the die, and enters every pulse. The noise charge of each phase is drawn for
every pulse with the same seed, correlated so that one phase and the
difference of the two have the sigmas that ``.noise`` gives. These sigmas
are an estimate, because ngspice has no periodic noise and its devices are
silent in a transient run. ``.noise`` runs on the Sparse solver, because KLU
breaks it. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise,
so the thick-oxide switches of the DAC can pull the density low. Twelve
mismatch samples give the unit sigma within 9% (one standard error). The
row residual reads the double layer after the last short of the shorted
train. The model's further figures are given in the following table.

.. model
.. generated by doc/datasheet_table.py from /tmp/ci/main/build/signoff/tame_pulse/spec/train/CORNER/command.log; do not edit by hand

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - typical
     - slow_cold
     - fast_hot
   * - balance error of the model, code 63 of the high range, 100 us phases
     - %
     - 0.001048
     - 0.0004838
     - 0.001679
   * - balance error of the model, code 31 of the high range, 50 us phases
     - %
     - 0.0002431
     - 0.0004974
     - 0.0004098
   * - balance error of the model, code 6 of the low range, 50 us phases
     - %
     - 0.0002269
     - 0.001742
     - 0.0005009
   * - PHASE2 - PHASE1 on transistors, code 63 of the high range, 100 us phases
     - pC
     - 1.898
     - 1.223
     - 6.428
   * - PHASE2 - PHASE1 of the model, code 63 of the high range, 100 us phases
     - pC
     - 0.866
     - 0.8261
     - 4.349
   * - PHASE2 - PHASE1 on transistors, code 6 of the low range, 50 us phases
     - pC
     - -0.05892
     - -0.06054
     - -0.06776
   * - PHASE2 - PHASE1 of the model, code 6 of the low range, 50 us phases
     - pC
     - -0.05999
     - -0.0674
     - -0.06479
   * - residual after the last short of 1000 pulses, code 63 of the low range
     - mV
     - 0.0001256
     - 0.000108
     - 0.0001614
   * - residual after 1000 pulses, code 63 of the high range, not shorted
     - mV
     - 111.3
     - 92.97
     - 142
   * - output resistance over the load of PHASE1, code 63 of the high range, 100 us
     - Mohm
     - 938
     - 2476
     - 24.5
   * - output resistance over the load of PHASE2, code 63 of the high range, 100 us
     - Mohm
     - 129.7
     - 59.87
     - 50.72
   * - edge and swap charge of PHASE1, high range
     - pC
     - -0.4221
     - 0.6477
     - -0.8001
   * - edge and swap charge of PHASE2, high range
     - pC
     - 0.01166
     - 0.7712
     - -0.1958
   * - edge and swap charge of PHASE1, code 63 of the low range
     - pC
     - 0.07527
     - 0.16
     - 0.04491
   * - edge and swap charge of PHASE2, code 63 of the low range
     - pC
     - 0.06084
     - 0.1094
     - -0.007167
   * - on-resistance of both top switches in series
     - Ohm
     - 125.2
     - 128.3
     - 131.8
   * - time constant of the short with the electrode model
     - us
     - 112.5
     - 112.8
     - 113.2
   * - sigma of one DAC unit, from 12 mismatch samples
     - %
     - 1.646
     - 1.845
     - 1.38
   * - sigma of the code 63 current from the unit spread
     - %
     - 0.2073
     - 0.2324
     - 0.1739
   * - sigma of one phase's charge from current noise, high range, estimate
     - pC
     - 29.02
     - 25.78
     - 32.83
   * - sigma of the two phases' charge difference, high range, estimate
     - pC
     - 22.08
     - 19.63
     - 25.03
   * - sigma of the two phases' charge difference, low range, estimate
     - pC
     - 2.829
     - 2.479
     - 3.27

.. /model

4.3 Output stack
----------------

The output stack is the output unit of the mirror, its cascode and the
conducting bottom switch. The following table gives the largest
drain-source voltage of each while the phase current flows (EN high, less
1 us at each end), and the highest E2 relative to VDDH over the pulse, from
the pulse bench (code 63 of the high range) and the pulse_low bench (code 1
of the low range) of the clean-clone run of section 4, schematic with
tp_mirror and tp_boost extracted.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Current (uA)
     - Unit (V)
     - Cascode (V)
     - Bottom switch (V)
     - E2 above VDDH (V)
   * - pulse, typical
     - 985.2
     - 0.39
     - 2.18
     - 2.48
     - 0.071
   * - pulse, slow_cold
     - 821.1
     - 0.37
     - 1.62
     - 2.56
     - 0.067
   * - pulse, fast_hot
     - 1238
     - 0.44
     - 2.78
     - 2.33
     - 0.065
   * - pulse, typical, 0 C, VDDH 5.5 V
     - 923.3
     - 0.38
     - 2.59
     - 2.59
     - 0.077
   * - pulse, slow_cold, 0 C, VDDH 5.5 V
     - 821.1
     - 0.38
     - 2.49
     - 2.69
     - 0.077
   * - pulse, fast_hot, 0 C, VDDH 5.5 V
     - 1044
     - 0.36
     - 2.70
     - 2.50
     - 0.076
   * - pulse_low, typical
     - 1.572
     - 0.55
     - 2.34
     - 2.19
     - 0.071
   * - pulse_low, slow_cold
     - 1.313
     - 0.58
     - 1.69
     - 2.30
     - 0.068
   * - pulse_low, fast_hot
     - 1.980
     - 0.40
     - 3.21
     - 1.96
     - 0.068

The cascode carries the most at fast_hot, 2.78 V at full scale and 3.21 V at
code 1 of the low range, where the gate-source voltage of the bottom switch
is smallest. Impact ionisation adds substrate current in proportion to the
drain current, so at 2 uA the 3.21 V adds no measurable charge (row
charge_mismatch_low). The E2 peaks come from the edge that turns SP2 off at
ARM1, which kicks E2 through the switch's gate-drain capacitance, and not
from the double layer, which leaves E2 0.07 V (typical) to 0.10 V (fast_hot)
below VDDH at the start of PHASE2 into 100 nF (section 3.1).

5 Sequence and timing
=====================

tp_seq is a synchronous state machine on CLK (``rtl/tp_seq.sv``). Its state
register is the vector of its outputs, so every output comes from a flop
and cannot glitch. The states are listed in the following table in order.
Every state lasts whole clock cycles.

.. list-table::
   :header-rows: 1

   * - State
     - SP1
     - SP2
     - SN1
     - SN2
     - EN
     - Cycles
   * - SLEEP
     - on
     - on
     - off
     - off
     - 0
     - while PD is asserted
   * - WAKE
     - on
     - on
     - off
     - off
     - 0
     - 4, longer while a pulse waits for the rest
   * - SHORT
     - on
     - on
     - off
     - off
     - 0
     - until FIRE, at least 32 after a pulse
   * - ARM1
     - on
     - off
     - on
     - off
     - 0
     - 1
   * - BYPASS1
     - on
     - off
     - on
     - off
     - 1
     - 1
   * - PHASE1
     - off
     - on
     - on
     - off
     - 1
     - WIDTH
   * - TAIL1
     - off
     - on
     - on
     - off
     - 0
     - 1
   * - GAP
     - off
     - on
     - off
     - off
     - 0
     - GAP + 1
   * - ARM2
     - off
     - on
     - off
     - on
     - 0
     - 1
   * - BYPASS2
     - off
     - on
     - off
     - on
     - 1
     - 1
   * - PHASE2
     - on
     - off
     - off
     - on
     - 1
     - WIDTH
   * - TAIL2
     - on
     - off
     - off
     - on
     - 0
     - 1

In BYPASS the mirror is enabled while the top switches still short its
current past the load, and the phase starts when the top switches swap with
fast matched edges. The bottom switches have controlled edges of 100 to
300 ns. They turn on in ARM and off after TAIL, so every bottom-switch edge
has EN low in the cycles on both sides of it and switches no current. The
top switches move only at edges where EN does not change. Two edges carry
no dead time by design. The swap that starts each phase opens one top
switch and closes the other at the same edge, because the charge balance
rests on that pair of matched edges. TAIL2 to SHORT closes SP2 at the edge
that opens SN2, which is harmless because EN has been low for a cycle. In
every state with EN low the boost loop is parked at its power-down voltages
and one DAC unit of the present range holds the mirror gate at its level
for code 1 (IDAC goes to VSS in power-down only), so both phases start from
the same state at every code and the smallest codes start from a charged
gate.

After a pulse the electrode is shorted for at least 32 cycles before the
next ARM1. This rest removes about a quarter of the double-layer voltage
(time constant about 110 us with the electrode model), so back-to-back
pulses cannot pump it up. The rest counts every shorted cycle after TAIL2,
in SHORT, SLEEP and WAKE alike. The sequencer's clock therefore keeps
running in SLEEP until the rest is complete, and a pulse that is pending at
the end of WAKE waits in WAKE, with BUSY high, until it is. A reset clears
the rest, because no pulse is then owed one.

5.1 Cycle rules
---------------

Every input is sampled at the rising edge of CLK. The sequencer follows the
rules in the following table, in which edge n is the first rising edge that
sees an input at its new level.

.. list-table::
   :header-rows: 1

   * - Event
     - Response
   * - RST_N low
     - SLEEP at once, with D and RNG at 0 and no rest due
   * - RST_N high at edge n
     - the sequencer acts from edge n + 2, as if PD_REQ had been high
       before it
   * - PD_REQ at edge n
     - acted on at edge n + 2, in SHORT (to SLEEP) or in SLEEP (to WAKE)
   * - FIRE in SHORT
     - taken if PD is not being acted on at the same edge and the rest is
       complete, then ARM1 follows
   * - FIRE in SLEEP
     - taken at the edge that leaves SLEEP
   * - FIRE in WAKE
     - taken while no pulse is pending
   * - End of WAKE
     - after 4 cycles, ARM1 if a pulse is pending and the rest is complete,
       SHORT if none is pending, WAKE otherwise
   * - FIRE with WIDTH 0
     - taken as any FIRE, fires nothing, and in SHORT raises BUSY for the
       next cycle, in which FIRE and PD_REQ are ignored
   * - FIRE from ARM1 to TAIL2
     - ignored

CODE, RANGE, WIDTH and GAP are latched at every FIRE that is taken, also
one with WIDTH 0, and D and RNG follow CODE and RANGE from that edge. PD is
asserted in SLEEP alone. BUSY is high in WAKE, from ARM1 to TAIL2 and in the
cycle after a FIRE with WIDTH 0, so it rises at the edge that takes a FIRE.
PD_REQ is acted on only in SHORT, so every pulse that starts completes both
phases.

At 1 MHz a pulse of WIDTH W and GAP G lasts 2W + G + 7 cycles from the
first ARM1 cycle to the end of TAIL2. The shortest period of back-to-back
pulses is 2W + G + 39 cycles, and it holds when a power-down comes between
them.

5.2 Any flop state
------------------

tp_seq has no power-on reset, so a flop state reached without reset (RST_N
high at power-up, or an upset) must still end every phase. Every end test
compares the cycle count with >= on a sum that cannot wrap, the count
saturates at 255, and the latched width is clamped to 100 again where it
is used. A phase therefore ends by its 100th cycle from any flop state, and
a state code outside the table goes to SHORT at the next edge. The clock
gate stops the clock only in the SLEEP code itself, so a stray code with
the PD bit set cannot hold its outputs. The start-state rows of section 4
start the sequencer from every state code with extreme counts and latched
values and no reset.

5.3 Interface timing
--------------------

The interface is synchronous. The host launches FIRE, CODE, RANGE, WIDTH
and GAP from the rising edge of CLK. FIRE has no synchroniser, because one
would move the cycle of every phase start on which the channel's benches
are built. PD_REQ is asynchronous and passes a two-flop synchroniser, and
RST_N asserts asynchronously and is released through a two-flop
synchroniser. The timing that the flow proves is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - CLK frequency
     -
     - 1
     - MHz
   * - input change after the rising edge of CLK
     - 0
     - 200
     - ns
   * - outputs taken before the next rising edge
     - 200
     -
     - ns
   * - load on each output
     -
     - 20
     - fF

The sequencer is placed and routed by the stock OpenROAD flow on sky130hd
(``flow/seq_flow.py``) with these constraints (``flow/tp_seq/constraint.sdc``)
and timed at ss, 100 C, 1.60 V and at ff, -40 C, 1.95 V, both outside the
operating range, with a 5% derate. Hold is timed with inputs that change at
the clock edge itself, and the flow's hold repair buffers the inputs behind
the insertion delay of the gated clock. The routed netlist is also
simulated with the delays of each corner against the reference model, with
the inputs launched at the clock edge and 200 ns after it. The slacks and
that simulation are the sequencer rows of section 4.

6 Power
=======

The channel has three supply modes. While a pulse runs, VDDH carries the
stimulation current and VDD the reference, DAC and sequencer. Between pulses
the channel is idle with the reference, the DAC bias and the booster on. In
power-down (SLEEP) the reference and booster are off, the sequencer's clock
is gated by sky130_fd_sc_hd__dlclkp once the rest after a pulse is complete
and only the synchronisers run, and the electrode stays shorted through both
top switches.

The idle and power-down currents are the rows idle_current (VDD plus VDDH,
at the typical corner alone) and power_down_current (at 85 C) of section 4.
The idle bench also gave 34.3 uA at slow_cold and 50.3 uA at fast_hot
(``signoff sim signoff/tame_pulse.toml idle --corner slow_cold,fast_hot
--samples 0``, ``doc/records.rst``, section 4). Wake from power-down to a
settled phase is the row wake.

While VDD is absent or below about 1.3 V (at the sign-off corners, each at
its own VDDH; the level rises with VDDH and moves with process and
temperature), the detector in tp_drvbias resets
the level shifters, so the bottom switches stay off and the top switches
on. Its margins are the rows loss_margin and loss_release_headroom of
section 4.

7 Layout
========

tp_mirror and tp_boost are drawn by ``layout/draw.py`` on g5v0d10v5
devices, and are described in ``doc/layout.rst``. Every matched unit is an
island of its own, or one of a pair of mirror-image islands, so that every
matched finger has the same distances to its diffusion ends, which
``make matching`` measures from the GDS. Both blocks pass DRC in KLayout and
Magic, LVS and Magic's antenna check in the continuous-integration run of
commit 0593b00 (``.ci/run``). Their outlines, printed by ``make layout``, are
given in the following table. The other blocks are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
   * - tp_mirror
     - 46.71
     - 70.09
     - 3274
   * - tp_boost
     - 59.06
     - 106.29
     - 6277

.. image:: tp_mirror_layout.png

.. image:: tp_boost_layout.png

The pictures are drawn by ``make layout-png``.

8 Open items
============

Every row of section 4 is met. The two open items are listed in
``signoff/pending`` and given in the following table with their reasons.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - short_low_pulses
     - Short phases at the lowest currents are not balanced within 0.5%.
       The first phase carries 0.045 to 0.076 pC more than the second at
       codes 1 and 2, which is 3.7 to 3.9% of a 1 us phase at code 1 of the
       low range (``make sweep-low``, ``doc/records.rst``, section 16). Every
       100 us pulse of the sweep stays within 0.05% over the bottom-switch
       windows, in which the charge of each phase is integrated.
   * - layout_stress
     - The extraction writes no stress parameters (sa, sb), so the kit's
       length-of-diffusion model stays off in every extracted run.
       ``make matching`` measures the diffusion ends and well distance of
       every matched finger from the GDS and stands in for it (section 7).
