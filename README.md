# tame-pulse

tame-pulse is a single-channel biphasic current stimulator IP on SKY130 (sky130A) for an implant that drives an intraspinal electrode. It runs from a 1.8 V core supply (VDD) and a 5 V output domain (VDDH) on g5v0d10v5 devices, has two ranges of 100 uA and 1 mA full scale, and holds the anodic and cathodic charge of a pulse equal within 0.5% without trim. Between pulse trains it powers down completely and wakes within 10 us.

## 1 Design

A subthreshold delta-VGS/R reference feeds a 6-bit binary PMOS current DAC. The DAC current enters a gain-boosted NMOS mirror of gain 10, whose output cascode gate is driven by a folded-cascode amplifier that forces the output device's drain (X) to the input device's drain (XREF). The mirror sinks the stimulation current through an H-bridge of 5 V switches. The bottom switches are driven to GNH, about one PMOS threshold below VDDH, so a saturated bottom switch is the upper cascode of the output stack and the stack's drain-source voltage is split between the switch and the output cascode, which keeps impact ionisation out of the load current (the largest voltage across each device at each corner is given in section 2). The same mirror and the same DAC code serve both phases, so the charge balance rests on the mirror's output impedance and on two matched switch edges, not on device matching.

A synchronous sequencer sets the DAC, turns the mirror on through the bypass path of the next phase one cycle before the phase, swaps the top switches with fast matched edges to start the phase, and shorts the electrode through both top switches between pulses, for at least 32 cycles after each pulse. Level shifters lift its outputs to VDDH, and gate drivers give the top switches edges of about 1 ns and the bottom switches controlled edges of 100 to 300 ns. While VDD is absent or below about 1.3 V (at the sign-off corners, each at its own VDDH; the level rises with VDDH and moves with process and temperature), a detector in the VDDH domain turns the bottom switches off and the top switches on, so the electrode stays shorted.

```
 VDD 1.8 V                                                    VDDH 5.0 V
 tp_ref --IREF_DAC--> tp_dac --IDAC--> tp_mirror <--VG-- tp_boost     SP1      SP2
   |  (PD)            D[5:0] RANGE EN   x10, X = XREF     (folded        |        |
   +--IREF_BOOST-------------------------------------->   cascode)     E1 -load- E2
                                          M -------------------------- SN1      SN2
 tp_seq (1 MHz) -> kit buffers -> tp_lvlshift -> tp_gatedrv -> SP1 SP2 SN1 SN2
                                      ^ CLR/SET       ^ GNH (SN1, SN2)
                                      +--- LOST --- tp_drvbias
```

The blocks are listed in the following table. Each is a hand-written SPICE subcircuit in `spice/`, sized from the gm/ID tables in `sizing/tables/`, and `spice/tame_pulse.spice` joins them with estimated wire loads between blocks. tp_mirror and tp_boost are drawn by `layout/draw.py` and simulated from their extracted layouts (doc/layout.rst).

| Cell | Function | Supply |
|---|---|---|
| tp_ref | delta-VGS/R reference on res_generic_nd, 2.8 uA core, level start-up that needs no PD edge, every device g5v0d10v5 so that the PD edges cannot push a thin gate past the rails | VDD |
| tp_dac | 6-bit binary PMOS DAC, unit 1.587 uA or 0.1587 uA, RANGE switches a tenfold bias branch; while EN is low one more unit holds the mirror gate at its level for code 1; its logic and switches are g5v0d10v5 devices, so code edges cannot push a thin gate past the rails | VDD |
| tp_mirror | NMOS mirror of gain 10, 2 input and 20 output units in common centroid, wide-swing input cascode, drawn | VDD, VSS |
| tp_boost | folded-cascode boost amplifier with PMOS input pair, makes the input cascode bias, drawn | VDDH |
| tp_bridge | SP1, SP2 (pfet_g5v0d10v5 80/0.5) and SN1, SN2 (nfet_g5v0d10v5 80/0.5); a saturated bottom switch is the upper cascode | VDDH |
| tp_drvbias | bottom-gate level GNH one PMOS diode below VDDH, and the VDD loss detector (LOST), which asserts above the lowest VDD at which the level shifters flip and holds through a VDDH ramp while VDD is absent; it asserts at VDD 1.27 to 1.30 V and releases at 1.42 to 1.44 V at the sign-off corners, each at its own VDDH, and both levels rise with VDDH and move with process and temperature | VDD, VDDH |
| tp_lvlshift | cross-coupled shifter from 1.8 V to VDDH on g5v0d10v5 devices alone, with a two-inverter input, no static current, powers up with OUT low; CLR and SET force it while VDD is absent | VDD, VDDH |
| tp_gatedrv | VDDH inverter chain, fast matched edges (slow=0) or 100 to 300 ns edges from GNH (slow=1) | VDDH |
| tp_seq | synchronous sequencer in SystemVerilog (`rtl/tp_seq.sv`), 1 MHz clock | VDD |

A Python model (`model/stimulator.py`) gives the charge of each phase from the mirror current at the code and range and the output resistance over the load voltage that the phase sees, plus the edge and swap charges of each range, and runs long pulse trains into the electrode model with and without the short between pulses (the short through both top switches, the gap of the sequencer). The trains carry the DAC unit spread of one die, drawn once a train from 12 fixed-seed samples, and a charge noise drawn for each pulse from an estimate made with `.noise`. The train bench (`model/train_bench.py`) takes its parameters from block runs at each corner, compares its charge per phase with a whole-channel pulse on transistors, and compares its PHASE2 - PHASE1 charge with the transistors' at codes and phase lengths outside the fit (row model_balance). The sequencer is signed off by a self-checking bench against a reference model written from the datasheet's state and switch tables (`sim/seq_bench.py`), a reset test on the RTL and the kit-cell netlist (`sim/seq_reset.py`), a bench that starts the RTL and the kit-cell netlist from every state code with extreme counter values and no reset and bounds the time EN stays high (`sim/seq_start.py`), and the stock OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate, whose routed netlist also runs the bench stimulus with its slow and fast delays (`flow/seq_flow.py`). The datasheet is `doc/datasheet.rst`.

## 2 Results

The following table gives every row of the sign-off configuration with its figure at each corner and the status that `signoff run` gave it (open means failed and listed in `signoff/pending`). tp_mirror and tp_boost are simulated from their extracted layouts (capacitance only), and every other block from its schematic transistors with estimated wire loads between blocks. signoff labels such a run schematic, because most of its blocks are. Rows with a supply or temperature setting of their own (compliance at VDDH 4.5 V, power-down current at 85 C, shifter_crossing at VDD 1.62 V, VDDH 5.5 V and 0 C, charge_mismatch_cold_high and output_resistance at 0 C and VDDH 5.5 V) give the figure at that setting, and mismatch rows give the range over their fixed-seed samples at their corners. The dnl and inl rows are of the DAC output current IDAC, read where tp_dac feeds tp_mirror, and not of the load current. The residual, model_agreement and model_balance rows come from the Python model fitted at each corner, low_code_charge is given at code 1 and at code 6 of the low range, and the sequencer rows, which run once and are given under typical, from its RTL, its kit-cell netlist and its routed gates.

<!-- results -->
<!-- generated by doc/results_table.py from the values.csv of a whole signoff run; do not edit by hand -->

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| charge_mismatch | pulse.charge_mismatch_pct | at most 0.5 % | 0.001927 | 0.00149 | 0.005191 | pass |
| charge_mismatch_mismatch | pulse.charge_mismatch_pct | at most 0.5 % | 10 samples, 0.001443 to 0.002023 |  |  | pass |
| charge_mismatch_stretch | pulse.charge_mismatch_pct | at most 0.2 % | 0.001927 | 0.00149 | 0.005191 | stretch, pass |
| full_scale_typical | pulse.full_scale_ua | at least 900, at most 1100 uA | 985.2 |  |  | pass |
| full_scale | pulse.full_scale_ua | at least 600, at most 1400 uA | 985.2 | 821.1 | 1238 | pass |
| compliance | compliance.current_change_pct | at most 1 % | 0.001808 | 0.002369 | 0.002921 | pass |
| boost_phase_margin | boost_loop.phase_margin_deg | at least 45 deg | 70.85 | 63.88 | 72.98 | pass |
| dnl | dnl.dnl_lsb | at most 0.5 LSB | 20 samples, 0.0493 to 0.3233 |  |  | pass |
| inl | dnl.inl_lsb | reported LSB | 20 samples, 0.0399 to 0.1721 |  |  | stretch, reported |
| range_ratio_stretch | range.ratio | at least 9.8, at most 10.2 | 9.953 | 9.932 | 9.953 | stretch, pass |
| wake | wake.wake_us | at most 10 us | 8.322 | 8.317 | 8.329 | pass |
| reference_startup | ref_start.start_us | at most 10 us | 3.023 | 3.559 | 2.715 | pass |
| idle_current | idle.supply_ua | at most 100 uA | 40.86 |  |  | pass |
| power_down_current | sleep.supply_ua | at most 1 uA | 0.1676 | 0.136 | 0.2484 | pass |
| residual | train.residual_mv | at most 50 mV | 0.001198 | 0.001032 | 0.001571 | pass |
| model_agreement | train.charge_error_pct | at most 1 % | 0.0005483 | 0.0004167 | 0.001229 | pass |
| sequencer_bench | seq_bench.failures | at most 0 | 0 |  |  | pass |
| sequencer_reset | seq_reset.unknown_outputs | at most 0 | 0 |  |  | pass |
| sequencer_routing | seq_flow.router_violations | at most 0 | 0 |  |  | pass |
| sequencer_setup_slack | seq_flow.setup_slack_ns | at least 0 ns | 794 |  |  | pass |
| sequencer_hold_slack | seq_flow.hold_slack_ns | at least 0 ns | 0.1053 |  |  | pass |
| top_edge | drivers.top_edge_ns | at most 20 ns | 0.7973 | 0.825 | 0.8558 | pass |
| top_edge_match | drivers.top_edge_mismatch_ns | at most 2 ns | 0.004649 | 0.02126 | 0.008974 | pass |
| bottom_edge_fastest | drivers.bottom_edge_min_ns | at least 100 ns | 157.3 | 160.3 | 142.2 | pass |
| bottom_edge_slowest | drivers.bottom_edge_max_ns | at most 300 ns | 179.4 | 225 | 204.8 | pass |
| shifter_crossing | drivers.shift_delay_ns | at most 50 ns | 4.734 | 5.454 | 4.198 | pass |
| bottom_gate_without_vdd | drivers.bottom_gate_off_v | at most 0.5 V | 0.2672 | 0.2937 | 0.2418 | pass |
| top_gate_without_vdd | drivers.top_gate_without_vdd_v | at most 0.5 V | 3.113e-09 | 2.16e-09 | 6.377e-08 | pass |
| top_off_without_vdd | drivers.top_off_us | at most 0.5 us | 0 | 0 | 5e-05 | pass |
| bottom_gate_after_collapse | drivers.bottom_gate_after_collapse_v | at most 0.5 V | 3.633e-09 | 3.226e-09 | 2.678e-09 | pass |
| thin_oxide_stress | sleep.device_max_v | at most 1.98 V | 0.3919 | 0.4768 | 0.2124 | pass |
| stop_double_layer | stop.double_layer_mv | at most 50 mV | 0.06646 | 0.06812 | 0.07006 | pass |
| stop_e1_peak | stop.e1_peak_v | at least -1, at most 0.3 V | 0.02702 | 0.02761 | 0.0283 | pass |
| stop_e2_peak | stop.e2_peak_v | at least -1, at most 0.3 V | -1.974e-06 | -2.072e-06 | -2.222e-06 | pass |
| stop_extra_phases | stop.extra_phases | at most 0 | 0 | 0 | 0 | pass |
| stop_sleep_after_pulse | stop.sleep_after_pulse | at least 1 | 1 | 1 | 1 | pass |
| output_resistance | output.output_resistance_mohm | at least 10 Mohm | 22.96 | 13.94 | 31.92 | pass |
| charge_mismatch_cold_high | pulse.charge_mismatch_pct | at most 0.5 % | 0.002216 | 0.002279 | 0.002672 | pass |
| charge_mismatch_cold_high_stretch | pulse.charge_mismatch_pct | at most 0.2 % | 0.002216 | 0.002279 | 0.002672 | stretch, pass |
| channel_bottom_edge_fastest | pulse.bottom_edge_min_ns | at least 100 ns | 161.6 | 128.7 | 157 | pass |
| channel_bottom_edge_slowest | pulse.bottom_edge_max_ns | at most 300 ns | 182 | 226.8 | 183.4 | pass |
| swap_difference | pulse.swap_difference_pct | at most 0.05 % | 0.001773 | 0.0012 | 0.001645 | pass |
| rest_residual | rest.residual_mv | at most 50 mV | 4.395 | 3.659 | 5.73 | pass |
| charge_mismatch_low | pulse_low.charge_mismatch_pct | at most 0.5 % | 0.04256 | 0.01697 | 0.03552 | pass |
| charge_mismatch_reset | reset.charge_mismatch_pct | at most 0.5 % | 0.04179 | 0.01835 | 0.03671 | pass |
| compliance_full_scale | compliance.full_scale_ua | at least 600, at most 1400 uA | 985.2 | 821.1 | 1238 | pass |
| boost_loop_full_scale | boost_loop.output_high_ua | at least 600, at most 1400 uA | 985.2 | 821.1 | 1238 | pass |
| boost_loop_low_current | boost_loop.output_low_ua | at least 0.95, at most 2.22 uA | 1.572 | 1.313 | 1.98 | pass |
| wake_low_code | wake_low.wake_us | at most 10 us | 9.01 | 9.101 | 8.762 | pass |
| low_code_charge | low_codes.charge_error_pct | at most 2 % | 0.8231 / 0.1162 | 1.293 / 0.1481 | 0.7138 / 0.136 | pass |
| loss_margin | loss.loss_margin_v | at least 0.1 V | 0.2177 | 0.188 | 0.2296 | pass |
| loss_release_headroom | loss.release_headroom_v | at least 0.1 V | 0.1843 | 0.1902 | 0.2032 | pass |
| loss_hysteresis | loss.hysteresis_v | at least 0.1 V | 0.1381 | 0.1305 | 0.1498 | pass |
| reference_dip_recovery | ref_start.dip_recovery_us | at most 10 us | 0.7221 | 0.7453 | 0.702 | pass |
| thin_oxide_edges | edges.device_max_v | at most 1.98 V | 1.317 | 1.331 | 1.592 | pass |
| full_scale_mismatch | range.full_scale_ua | at least 600, at most 1400 uA |  | 10 samples, 764.3 to 873.2 | 10 samples, 1172 to 1297 | pass |
| model_balance | train.balance_error_pct | at most 0.01 % | 0.001048 | 0.001742 | 0.001679 | pass |
| sequencer_start_enable | seq_start.en_high_cycles_max | at most 108 cycles | 101 |  |  | pass |
| sequencer_start_load_path | seq_start.load_path_cycles_max | at most 108 cycles | 101 |  |  | pass |
| sequencer_rest | seq_bench.rest_cycles_min | at least 32 cycles | 32 |  |  | pass |
| sequencer_period | seq_bench.period_margin_min | at least 0 cycles | 0 |  |  | pass |
| sequencer_guard | seq_bench.guard_violations | at most 0 | 0 |  |  | pass |
| sequencer_routed | seq_flow.routed_failures | at most 0 | 0 |  |  | pass |
<!-- /results -->

Run: `.ci/run`, which calls `make test`, on a clean clone of commit 0593b00 with an empty HOME and nothing else running, in 26.2 minutes (1572 s). All three configurations ended SIGNOFF PASS: `signoff/tame_pulse.toml` with all 59 spec items met and its six planted faults (fault_circuit, fault_circuit_model, fault_logic, fault_rest, fault_phase_end and fault_model_phase2) each caught, and `signoff/tp_mirror.toml` and `signoff/tp_boost.toml` with DRC in KLayout and Magic, LVS, each block's own row, and the planted layout faults (two for tp_mirror, one for tp_boost). `make test` also ran the matching and antenna checks of both drawn blocks, which passed. The drawn blocks take 3274 um2 (tp_mirror) and 6277 um2 (tp_boost), and their layouts are shown in `doc/tp_mirror_layout.png` and `doc/tp_boost_layout.png`. The largest DNL of IDAC over the 20 samples rose from 0.222 to 0.323 LSB against the run before. tp_dac gained a park unit and its switches, so each fixed-seed sample draws its mismatch over a different set of devices, and the samples were not compared device by device. The clean-clone run of commit e916a00, which changes only documents and the datasheet table's condition text, gave the same figures and SIGNOFF PASS on every configuration in 37.4 minutes (2246 s), above the 30-minute aim (doc/records.rst, section 18).

![One pulse at the typical corner](doc/pulse_typical.png)

The plot comes from the pulse bench at the typical corner of the same run, with the extracted mirror and booster (`python3 doc/plot_pulse.py build/signoff/tame_pulse/spec/pulse/typical doc/pulse_typical.png` after `make test`, or with the folder `build/signoff/tame_pulse.sim.pulse/spec/pulse/typical` after `make pulse`). It shows the bypass before each phase (EN high while the top switches still short the current past the load), the two equal phases, and the short after the pulse.

## 3 Ports and sequence

The channel's ports are given in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | 1 MHz clock |
| RST_N | in | VDD | asynchronous reset, low active; holds power-down and leaves through WAKE; must be held low at power-up until VDD is within its range, because tp_seq has no power-on reset of its own |
| PD_REQ | in | VDD | power-down request, synchronised, taken only between pulses |
| FIRE | in | VDD | pulse request with CODE, RANGE, WIDTH and GAP; held until BUSY rises; taken no earlier than 32 cycles after the end of the previous pulse |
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
| WAKE | on | on | off | off | 0 | 4, longer while a pulse waits for the rest |
| SHORT | on | on | off | off | 0 | until FIRE, at least 32 after a pulse |
| ARM1 | on | off | on | off | 0 | 1 |
| BYPASS1 | on | off | on | off | 1 | 1 |
| PHASE1 | off | on | on | off | 1 | WIDTH |
| TAIL1 | off | on | on | off | 0 | 1 |
| GAP | off | on | off | off | 0 | GAP + 1 |
| ARM2 | off | on | off | on | 0 | 1 |
| BYPASS2 | off | on | off | on | 1 | 1 |
| PHASE2 | on | off | off | on | 1 | WIDTH |
| TAIL2 | on | off | off | on | 0 | 1 |

FIRE is ignored while a pulse runs, and PD_REQ is acted on only in SHORT, so every pulse that starts completes both phases. The short of at least 32 us after a pulse removes a quarter of the double-layer voltage (time constant about 110 us with the electrode model), so back-to-back pulses settle a few millivolts from zero. In every state with EN low the boost loop is parked at its power-down voltages and one DAC unit holds the mirror gate at its level for code 1, so both phases start from the same state at every code and the smallest codes start from a charged gate. While PD is asserted, and once the rest after a pulse is complete, the sequencer's clock is gated by sky130_fd_sc_hd__dlclkp and only the synchronisers run. The rest counts every shorted cycle of SHORT, SLEEP and WAKE, so a power-down between two pulses cannot shorten it.

## 4 Building and testing

The project needs the tools of this machine image, which `.ci/run` checks for and does not install: ngspice 45 with its d_cosim code model and the Icarus shim (ivlng), Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), KLayout, Magic and Netgen, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Python 3 with numpy, pytest and gdstk is installed from `requirements.txt` by `make setup`, which every target that runs Python calls first (`.ci/run` calls it too), and `make plots` adds matplotlib from `requirements-plots.txt`. `signoff run` judges every row of `signoff/tame_pulse.toml`, which includes the locked limits `signoff/tame_pulse.limits.toml`, and the DRC, LVS and own row of each drawn block in `signoff/tp_mirror.toml` and `signoff/tp_boost.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The two commands are:

```
make pulse    # builds the sequencer and the layouts, and runs one pulse at the typical corner
make test     # builds everything, runs the unit tests and signoff run on each configuration
```

Further targets are given in the following table. Their results are recorded in `doc/records.rst`.

| Target | Does |
|---|---|
| `make bench BENCH=wake CORNER=slow_cold` | one bench at one corner |
| `make layout`, `make layout-png` | draws tp_mirror and tp_boost into build/layout/, and renews the layout pictures in doc/ |
| `make matching`, `make antenna` | the diffusion ends and well distance of every matched finger, and Magic's antenna check, on both drawn blocks (both run in `make test`) |
| `make mirror-rc` | the mirror gain with wire resistance extracted as well as capacitance |
| `make crossings` | the shortest bench of each block at the crossings of `sim/crossings.toml` |
| `make sweep` | the pulse over codes, ranges, widths and gaps (`sim/sweep.toml`) |
| `make sweep-low` | the same at codes 1 and 2 of both ranges with WIDTH 1 and 10, where the short low pulses are |
| `make dnl300` | the dnl bench over 300 samples, DNL300_JOBS runs at a time (default 2) |
| `make ramp`, `make dip`, `make loss` | at one corner (CORNER=), the supply ramps (RAMP_BENCHES= picks one), the VDD dip and slow collapse while pulsing, and the VDD loss threshold against the lowest VDD at which the level shifters flip |
| `make scratch PATCH=tests/scratch/NAME.patch BENCH=...` | a bench on a copy with a fix taken out, which shows its row failing; `make unfixed-NAME` and `make scratch-NAME` are named cases of it |
| `make step-check` | the pulse at the deck's step and at half of it |
| `make electrode CORNER=fast_hot` | the pulse into a double layer of 80 nF, which prints the bridge-node peaks above VDDH and the output stack's voltages |
| `make plots` | runs the output, dnl (2 samples), wake and train benches at the typical corner and draws the datasheet curves into doc/ |


## 5 Open items

`signoff/pending` lists every unmet row with its figure and every part not built yet. Every part of the specification is built and every row is met. The list holds two items of the project's own. Short phases at the lowest currents are still unbalanced by 0.045 to 0.076 pC in the pulse sweep (3.7 to 3.9% of a 1 us phase at code 1 of the low range), while every 100 us pulse stays within 0.05% over the bottom-switch windows, in which the charge of each phase is integrated (`make sweep-low`, doc/records.rst, section 16). The extraction writes no stress parameters (sa, sb), so the kit's length-of-diffusion model stays off in every extracted run, and `make matching`, which measures the diffusion ends and well distance of every matched finger from the GDS, stands in for it (row layout_stress, whose reason starts with 'tool:'). The reference and the level shifters' inputs are on thick-oxide devices, because at fast_hot VDD is the 1.98 V limit itself and the PD release and the 5 V output edges pushed their 1.8 V devices past it (`doc/failures/bias_dac_logic_overshoot.rst`, `doc/failures/shifter_input_kick.rst`). RST_N must be held low at power-up until VDD is within its range, because the sequencer has no power-on reset of its own, although from any flop state EN falls within 101 cycles (row sequencer_start_enable). Every row of the blocks' shortest benches was met at the six crossings of `sim/crossings.toml` on commit 7ab813a (doc/records.rst, section 7), which was not run again after the later changes to the reference, the shifters, the IDAC park and the loss detector; the range and ref_start benches were run on the present circuit at a seventh crossing, ss devices with low resistors at 0 C, and met every row there. Design failures met on the way are described in `doc/failures/`, runs kept outside continuous integration in `doc/records.rst`, the plan reviews with the coverage of each finding in `doc/design_review.rst`, and the drawn blocks in `doc/layout.rst`.

## 6 Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level tame_pulse.spice |
| layout/ | the gdstk drawing script of tp_mirror and tp_boost, the matching and antenna checks, the picture script and the level-resistor check |
| rtl/ | the sequencer, its clock-gate model and the synthesis scripts |
| benches/ | ngspice decks, their shared parts in common/, and the Python measurements |
| model/ | the Python pulse-train model and its train bench |
| flow/ | the stock-flow script, configuration and constraints of the sequencer |
| sim/ | the sequencer's reference model, bench, start-state bench and reset test, and configurations and scripts of the runs outside continuous integration |
| sizing/ | gm/ID sweep script and its tables |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| mk/ | Makefile parts of the sequencer builds, the records and the scratch copies |
| tests/ | unit tests; test inputs in cases/, planted faults in faults/, scratch-copy patches in scratch/ |
| doc/ | the datasheet, plan reviews, records, layout notes, design-failure notes and plots |
