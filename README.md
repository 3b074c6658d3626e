# tame-pulse

tame-pulse is a single-channel biphasic current stimulator IP on SKY130 (sky130A) for an implant that drives an intraspinal electrode. It runs from a 1.8 V core supply (VDD) and a 5 V output domain (VDDH) on g5v0d10v5 devices, has two ranges of 100 uA and 1 mA full scale, and holds the anodic and cathodic charge of a pulse equal within 0.5% without trim. Between pulse trains it powers down completely and wakes within 10 us.

## 1 Design

A subthreshold delta-VGS/R reference feeds a 6-bit binary PMOS current DAC. The DAC current enters a gain-boosted NMOS mirror of gain 10, whose output cascode gate is driven by a folded-cascode amplifier that forces the output device's drain (X) to the input device's drain (XREF). The mirror sinks the stimulation current through an H-bridge of 5 V switches. The same mirror and the same DAC code serve both phases, so the charge balance rests on the mirror's output impedance and on two matched switch edges, not on device matching.

A synchronous sequencer sets the DAC, turns the mirror on through the bypass path of the next phase one cycle before the phase, swaps the top switches with fast matched edges to start the phase, and shorts the electrode through both top switches between pulses. Level shifters lift its outputs to VDDH, and gate drivers give the top switches edges of a few nanoseconds and the bottom switches controlled edges of 100 to 300 ns.

```
 VDD 1.8 V                                                    VDDH 5.0 V
 tp_ref --IREF_DAC--> tp_dac --IDAC--> tp_mirror <--VG-- tp_boost     SP1      SP2
   |  (PD)            D[5:0] RANGE EN   x10, X = XREF     (folded        |        |
   +--IREF_BOOST-------------------------------------->   cascode)     E1 -load- E2
                                          M -------------------------- SN1      SN2
 tp_seq (1 MHz) -> kit buffers -> tp_lvlshift -> tp_gatedrv -> SP1 SP2 SN1 SN2
```

The blocks are listed in the following table. Each is a hand-written SPICE subcircuit in `spice/`, sized from the gm/ID tables in `sizing/tables/`, and `spice/tame_pulse.spice` joins them with estimated wire loads.

| Cell | Function | Supply |
|---|---|---|
| tp_ref | delta-VGS/R reference on res_high_po, capacitive start-up kicked by VDD and by PD release | VDD |
| tp_dac | 6-bit binary PMOS DAC, unit 1.587 uA or 0.1587 uA, RANGE switches a tenfold bias branch | VDD |
| tp_mirror | NMOS mirror of gain 10, 2 input and 20 output units, wide-swing input cascode | VDD, VSS |
| tp_boost | folded-cascode boost amplifier with PMOS input pair, makes the input cascode bias | VDDH |
| tp_bridge | SP1, SP2 (pfet_g5v0d10v5) and SN1, SN2 (nfet_g5v0d10v5) | VDDH |
| tp_lvlshift | cross-coupled shifter from 1.8 V to VDDH, no static current, powers up with OUT low | VDD, VDDH |
| tp_gatedrv | VDDH inverter chain, fast matched edges (slow=0) or slow controlled edges (slow=1) | VDDH |
| tp_seq | synchronous sequencer in SystemVerilog (`rtl/tp_seq.sv`), 1 MHz clock | VDD |

## 2 Ports and sequence

The channel's ports are given in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | 1 MHz clock |
| RST_N | in | VDD | asynchronous reset, low active; holds power-down and leaves through WAKE |
| PD_REQ | in | VDD | power-down request, synchronised, taken only between pulses |
| FIRE | in | VDD | pulse request with CODE, RANGE, WIDTH and GAP; held until BUSY rises |
| CODE[5:0] | in | VDD | amplitude code |
| RANGE | in | VDD | 1 selects 1 mA, 0 selects 100 uA full scale |
| WIDTH[7:0] | in | VDD | phase length in cycles, clamped to 100; 0 fires nothing |
| GAP[7:0] | in | VDD | interphase gap of GAP + 1 cycles |
| BUSY | out | VDD | high during wake and from a taken FIRE to the end of the pulse |
| E1, E2 | out | VDDH | electrode terminals |
| VDD, VDDH, VSS | supply | | 1.62 to 1.98 V, 4.5 to 5.5 V, ground |

Every state lasts whole clock cycles. The sequencer's states are listed in the following table, in order.

| State | SP1 | SP2 | SN1 | SN2 | EN | Cycles |
|---|---|---|---|---|---|---|
| SLEEP | on | on | off | off | 0 | while PD is asserted |
| WAKE | on | on | off | off | 0 | 4 |
| SHORT | on | on | off | off | 0 | until FIRE |
| ARM1 | on | off | on | off | 0 | 1 |
| BYPASS1 | on | off | on | off | 1 | 1 |
| PHASE1 | off | on | on | off | 1 | WIDTH |
| TAIL1 | off | on | on | off | 0 | 1 |
| GAP | off | on | off | off | 0 | GAP + 1 |
| ARM2 | off | on | off | on | 0 | 1 |
| BYPASS2 | off | on | off | on | 1 | 1 |
| PHASE2 | on | off | off | on | 1 | WIDTH |
| TAIL2 | on | off | off | on | 0 | 1 |

FIRE is ignored while a pulse runs, and PD_REQ is acted on only in SHORT, so every pulse that starts completes both phases. In every state with EN low the mirror gate and the boost loop are parked at their power-down voltages, so both phases start from the same state at every code. While PD is asserted the sequencer's clock is gated by sky130_fd_sc_hd__dlclkp and only the synchronisers run.

## 3 Results

The following table gives every row of the sign-off configuration with its figure at each corner. All figures are from schematic transistors with estimated wire loads (nothing is drawn or extracted yet), made by the whole `signoff run signoff/tame_pulse.toml` named under the table. A figure given as a list holds one value for each supply or temperature setting of the row, and mismatch rows give the range over their fixed-seed samples at typical.

<!-- results -->
<!-- generated by doc/results_table.py from the values.csv of a whole signoff run; do not edit by hand -->

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| charge_mismatch | pulse.charge_mismatch_pct | at most 0.5 % | 0.01697 | 0.003155 | 0.08248 | met |
| charge_mismatch_mismatch | pulse.charge_mismatch_pct | at most 0.5 % | 10 samples, 0.009759 to 0.02219 |  |  | met |
| charge_mismatch_stretch | pulse.charge_mismatch_pct | at most 0.2 % | 0.01697 | 0.003155 | 0.08248 | stretch, met |
| full_scale_typical | pulse.full_scale_ua | at least 900, at most 1100 uA | 1001 |  |  | met |
| full_scale | pulse.full_scale_ua | at least 600, at most 1400 uA | 1001 | 805.4 | 1361 | met |
| compliance | compliance.current_change_pct | at most 1 % | 0.004776 | 0.004345 | 0.005345 | met |
| boost_phase_margin | boost_loop.phase_margin_deg | at least 45 deg | 71.6 | 66.75 | 74.1 | met |
| dnl | dnl.dnl_lsb | at most 0.5 LSB | 20 samples, 0.0329 to 0.2111 |  |  | met |
| inl | dnl.inl_lsb | reported LSB | 20 samples, 0.0362 to 0.1626 |  |  | stretch, met |
| range_ratio_stretch | range.ratio | at least 9.8, at most 10.2 | 9.958 | 9.957 | 9.946 | stretch, met |
| wake | wake.wake_us | at most 10 us | 8.308 | 8.308 | 8.319 | met |
| reference_startup | ref_start.start_us | at most 10 us | 2.558 | 2.668 | 2.443 | met |
| idle_current | idle.supply_ua | at most 100 uA | 32.88 |  |  | met |
| power_down_current | sleep.supply_ua | at most 1 uA | 0.07693 | 0.06426 | 0.119 | met |
| residual | train.residual_mv | at most 50 mV |  |  |  | not built, pending |
| model_agreement | train.charge_error_pct | at most 1 % |  |  |  | not built, pending |
| sequencer_bench | seq_bench.failures | at most 0 |  |  |  | not built, pending |
| sequencer_reset | seq_reset.unknown_outputs | at most 0 |  |  |  | not built, pending |
| sequencer_routing | seq_flow.router_violations | at most 0 |  |  |  | not built, pending |
| sequencer_setup_slack | seq_flow.setup_slack_ns | at least 0 ns |  |  |  | not built, pending |
| sequencer_hold_slack | seq_flow.hold_slack_ns | at least 0 ns |  |  |  | not built, pending |
| charge_mismatch_low | pulse_low.charge_mismatch_pct | at most 0.5 % | 0.04471 | 0.05478 | 0.03175 | met |
| swap_difference | pulse.swap_difference_pct | at most 0.05 % | 0.001673 | 0.001778 | 0.001717 | met |
| stop_double_layer | stop.double_layer_mv | at most 50 mV | 0.0001705 | 0.0001253 | 0.0003714 | met |
| stop_e1_peak | stop.e1_peak_v | at least -1, at most 0.3 V | 0.004098 | 0.004102 | 0.004227 | met |
| stop_e2_peak | stop.e2_peak_v | at least -1, at most 0.3 V | 0.0703 | 0.06864 | 0.06893 | met |
| stop_extra_phases | stop.extra_phases | at most 0 | 0 | 0 | 0 | met |
| stop_sleep_after_pulse | stop.sleep_after_pulse | at least 1 | 1 | 1 | 1 | met |
| thin_oxide_stress | sleep.device_max_v | at most 1.98 V | 1.801 | 2.107 | 1.981 | missed |
| top_edge | drivers.top_edge_ns | at most 20 ns | 2.398 | 2.587 | 2.377 | met |
| top_edge_match | drivers.top_edge_mismatch_ns | at most 2 ns | 0.2396 | 0.3419 | 0.124 | met |
| bottom_edge_fastest | drivers.bottom_edge_min_ns | at least 100 ns | 158.5 | 167.9 | 162.9 | met |
| bottom_edge_slowest | drivers.bottom_edge_max_ns | at most 300 ns | 168.9 | 191.8 | 174 | met |
| shifter_crossing | drivers.shift_delay_ns | at most 50 ns | 3.92 | 4.445 | 3.527 | met |
| bottom_gate_without_vdd | drivers.bottom_gate_off_v | at most 0.5 V | 0.01563 | 0.0192 | 0.01249 | met |
<!-- /results -->

![One pulse at the typical corner](doc/pulse_typical.png)

The plot comes from the pulse bench at the typical corner on the schematic (`make pulse`, then `python3 doc/plot_pulse.py build/signoff/tame_pulse.sim.pulse/spec/pulse/typical doc/pulse_typical.png`). It shows the bypass before each phase (EN high while the top switches still short the current past the load), the two equal phases, and the short after the pulse.

## 4 Building and testing

The project needs the tools of this machine image, which `.ci/run` checks for and does not install: ngspice 45 with its d_cosim code model and the Icarus shim (ivlng), Icarus Verilog 13, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest (installed by `.ci/run` from `requirements.txt`), and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of `signoff/tame_pulse.toml`, which includes the locked limits `signoff/tame_pulse.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The two commands are:

```
make pulse    # builds the sequencer and runs one pulse at the typical corner
make test     # builds everything, runs the unit tests and signoff run on each configuration
```

`make bench BENCH=wake CORNER=slow_cold` runs one bench at one corner. The plots need matplotlib (`python3 -m pip install matplotlib`).

## 5 Open items

`signoff/pending` lists every unmet row with its figure and every part that is not built yet: the Python model and its rows, the sequencer's command benches and flow, the drawn blocks and the planted faults. Design failures met on the way are described in `doc/failures/`, and the plan review with the coverage of each finding is in `doc/design_review.rst`.

## 6 Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level tame_pulse.spice |
| rtl/ | the sequencer, its clock-gate model and the synthesis scripts |
| benches/ | ngspice decks, their shared parts in common/, and the Python measurements |
| sizing/ | gm/ID sweep script and its tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements and the sequencer |
| doc/ | plan review, design-failure notes and plots |
