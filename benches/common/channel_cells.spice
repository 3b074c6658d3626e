* ------------------------------------------------------------------------------
* channel_cells.spice  Channel with the sequencer as kit cells
* ------------------------------------------------------------------------------
* The synthesised sequencer runs at transistor level on the channel's VDD, so
* the supply currents include its clock and leakage. Stimulus buffers sit on
* their own supply vdd_tb. The including deck sets release (PD_REQ fall) and
* vdd_off, when VDD and vdd_tb ramp down to zero.

.include spice/tame_pulse.spice
.include build/seq/tp_seq_cells.spice

* supplies
vdd    vdd    0 pwl(0 {vdd} {vdd_off} {vdd} {vdd_off + 1u} 0)
vddh   vddh   0 {vddh}
vdd_tb vdd_tb 0 pwl(0 {vdd} {vdd_off} {vdd} {vdd_off + 1u} 0)

* clock and controls through kit buffers
vclk    clk_src   0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst    rst_src   0 pwl(0 0 2u 0 2.002u {vdd})
vpdreq  pdreq_src 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
xbclk   clk_src   0 0 vdd_tb vdd_tb clk    sky130_fd_sc_hd__buf_2
xbrst   rst_src   0 0 vdd_tb vdd_tb rst_n  sky130_fd_sc_hd__buf_2
xbpdreq pdreq_src 0 0 vdd_tb vdd_tb pd_req sky130_fd_sc_hd__buf_2

* sequencer: code 63, high range, WIDTH 100, GAP 5, no FIRE
xseq vdd 0 clk rst_n 0 pd_req vdd_tb vdd_tb vdd_tb vdd_tb vdd_tb vdd_tb vdd_tb
+    0 0 vdd_tb 0 0 vdd_tb vdd_tb 0
+    vdd_tb 0 vdd_tb 0 0 0 0 0
+    q_d0 q_d1 q_d2 q_d3 q_d4 q_d5 q_range q_en q_sp1 q_sp2 q_sn1 q_sn2 q_pd q_busy tp_seq_cells

* output buffers into the channel
xbd0  q_d0    0 0 vdd vdd d0    sky130_fd_sc_hd__buf_2
xbd1  q_d1    0 0 vdd vdd d1    sky130_fd_sc_hd__buf_2
xbd2  q_d2    0 0 vdd vdd d2    sky130_fd_sc_hd__buf_2
xbd3  q_d3    0 0 vdd vdd d3    sky130_fd_sc_hd__buf_2
xbd4  q_d4    0 0 vdd vdd d4    sky130_fd_sc_hd__buf_2
xbd5  q_d5    0 0 vdd vdd d5    sky130_fd_sc_hd__buf_2
xbrg  q_range 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xben  q_en    0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
xbsp1 q_sp1   0 0 vdd vdd sp1   sky130_fd_sc_hd__buf_2
xbsp2 q_sp2   0 0 vdd vdd sp2   sky130_fd_sc_hd__buf_2
xbsn1 q_sn1   0 0 vdd vdd sn1   sky130_fd_sc_hd__buf_2
xbsn2 q_sn2   0 0 vdd vdd sn2   sky130_fd_sc_hd__buf_2
xbpd  q_pd    0 0 vdd vdd pd    sky130_fd_sc_hd__buf_2

* channel and electrode
xchannel vdd vddh 0 e1 e2 pd en d0 d1 d2 d3 d4 d5 range sp1 sp2 sn1 sn2 tame_pulse
rs  e1 dl 1k
cdl dl e2 100n
rf  dl e2 1meg
