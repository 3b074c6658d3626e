* ------------------------------------------------------------------------------
* tp_seq_harness_paused.spice  Sequencer harness with a clock pause
* ------------------------------------------------------------------------------
* tp_seq_harness with one more input on the clock gate, for the supply
* benches. It is kept apart because that input alone moves the time steps,
* and with them the pulse bench figures (0.0017% against 0.0025% charge
* mismatch at typical). Needs build/seq/tp_seq.vvp (make seq) and one instance
* a deck, because the Icarus shim keeps one simulation a process. The input
* threshold is the global parameter vdd over two, which every deck defines.

.subckt tp_seq_harness_paused VDD VSS RST_N FIRE PD_REQ
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE_IN
+ WIDTH0 WIDTH1 WIDTH2 WIDTH3 WIDTH4 WIDTH5 WIDTH6 WIDTH7
+ GAP0 GAP1 GAP2 GAP3 GAP4 GAP5 GAP6 GAP7
+ D0 D1 D2 D3 D4 D5 RANGE EN SP1 SP2 SN1 SN2 PD BUSY params: cycles=1e6 pause_at=1 pause_until=2

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* 1 MHz, rising at 0.25 us past each microsecond and stopped after the given
* number of cycles. The clock reaches only the RTL, so it is a digital event.
* An analog clock through a kit buffer forced the solver through every edge
* and took most of a pulse run. Every output still reaches the channel
* through a kit buffer, at the half microsecond as before.
*
* The clock also pauses from pause_at to pause_until, so that a supply ramp
* with RST_N held can run at a maximum step longer than the output delay.
* Both times must fall in the low half of a cycle (0.75 to 1.25 us past a
* microsecond), or the gate cuts a clock pulse short.

vclock_run clock_run 0 pwl(0 {vdd} {cycles * 1u + 0.2u} {vdd} {cycles * 1u + 0.201u} 0)
aclock_run [clock_run] [clock_run_d] seq_in
vclock_control clock_control 0 0
aclock clock_control clock_free_d clock_osc
.model clock_osc d_osc cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=90
+ rise_delay=1n fall_delay=1n
vclock_awake clock_awake 0 pwl(0 {vdd} {pause_at} {vdd} {pause_at + 1n} 0
+                                {pause_until} 0 {pause_until + 1n} {vdd})
aclock_awake [clock_awake] [clock_awake_d] seq_in
aclock_gate [clock_free_d clock_run_d clock_awake_d] clk_d clock_and
.model clock_and d_and rise_delay=1n fall_delay=1n

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* in_low equals in_high, so a slow edge never passes through an unknown state
* (0 to x to 1 would clock the RTL twice).

ain [RST_N FIRE PD_REQ
+    CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE_IN
+    WIDTH7 WIDTH6 WIDTH5 WIDTH4 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+    GAP7 GAP6 GAP5 GAP4 GAP3 GAP2 GAP1 GAP0]
+   [rst_n_d fire_d pd_req_d
+    code5_d code4_d code3_d code2_d code1_d code0_d range_d
+    width7_d width6_d width5_d width4_d width3_d width2_d width1_d width0_d
+    gap7_d gap6_d gap5_d gap4_d gap3_d gap2_d gap1_d gap0_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* ------------------------------------------------------------------------------
* RTL
* ------------------------------------------------------------------------------
* Vector ports are connected most significant bit first. The outputs follow
* the clock by 250 ns, longer than any deck's largest time step, so d_cosim
* never has to cut a step short and rewind the solver behind Icarus, which
* cannot go back in time.

aseq [clk_d rst_n_d fire_d pd_req_d
+     code5_d code4_d code3_d code2_d code1_d code0_d range_d
+     width7_d width6_d width5_d width4_d width3_d width2_d width1_d width0_d
+     gap7_d gap6_d gap5_d gap4_d gap3_d gap2_d gap1_d gap0_d]
+    [d5_d d4_d d3_d d2_d d1_d d0_d rng_d en_d sp1_d sp2_d sn1_d sn2_d pd_d busy_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/tp_seq.vvp"] delay=250n

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aout [d0_d d1_d d2_d d3_d d4_d d5_d rng_d en_d sp1_d sp2_d sn1_d sn2_d pd_d busy_d]
+    [d0_a d1_a d2_a d3_a d4_a d5_a rng_a en_a sp1_a sp2_a sn1_a sn2_a pd_a busy_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

xb_d0    d0_a    VSS VSS VDD VDD D0    sky130_fd_sc_hd__buf_2
xb_d1    d1_a    VSS VSS VDD VDD D1    sky130_fd_sc_hd__buf_2
xb_d2    d2_a    VSS VSS VDD VDD D2    sky130_fd_sc_hd__buf_2
xb_d3    d3_a    VSS VSS VDD VDD D3    sky130_fd_sc_hd__buf_2
xb_d4    d4_a    VSS VSS VDD VDD D4    sky130_fd_sc_hd__buf_2
xb_d5    d5_a    VSS VSS VDD VDD D5    sky130_fd_sc_hd__buf_2
xb_rng   rng_a   VSS VSS VDD VDD RANGE sky130_fd_sc_hd__buf_2
xb_en    en_a    VSS VSS VDD VDD EN    sky130_fd_sc_hd__buf_2
xb_sp1   sp1_a   VSS VSS VDD VDD SP1   sky130_fd_sc_hd__buf_2
xb_sp2   sp2_a   VSS VSS VDD VDD SP2   sky130_fd_sc_hd__buf_2
xb_sn1   sn1_a   VSS VSS VDD VDD SN1   sky130_fd_sc_hd__buf_2
xb_sn2   sn2_a   VSS VSS VDD VDD SN2   sky130_fd_sc_hd__buf_2
xb_pd    pd_a    VSS VSS VDD VDD PD    sky130_fd_sc_hd__buf_2
xb_busy  busy_a  VSS VSS VDD VDD BUSY  sky130_fd_sc_hd__buf_2

.ends tp_seq_harness_paused
