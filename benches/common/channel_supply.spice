* ------------------------------------------------------------------------------
* channel_supply.spice  Channel and sequencer on a moving VDD
* ------------------------------------------------------------------------------
* The including deck sets code_bits, width, gap, pause_at and pause_until and
* drives vdd, rst_src, pdreq_src and fire_src. VDDH is present from the start,
* and the electrode model sits behind the load current sense.
*
* RST_N, FIRE and PD_REQ come from buffers on the host's own supply
* (vdd_host), so they keep their levels while VDD moves. The sequencer's
* outputs still reach the channel through kit buffers on VDD.

.include spice/tame_pulse.spice
.include benches/common/tp_seq_harness_paused.spice

* supplies
vddh     vddh     0 {vddh}
vdd_host vdd_host 0 {vdd}

* host controls through kit buffers
xbrst   rst_src   0 0 vdd_host vdd_host rst_n  sky130_fd_sc_hd__buf_2
xbpdreq pdreq_src 0 0 vdd_host vdd_host pd_req sky130_fd_sc_hd__buf_2
xbfire  fire_src  0 0 vdd_host vdd_host fire   sky130_fd_sc_hd__buf_2

* static settings
vcode0 code0 0 {vdd * (floor(code_bits / 1)  % 2)}
vcode1 code1 0 {vdd * (floor(code_bits / 2)  % 2)}
vcode2 code2 0 {vdd * (floor(code_bits / 4)  % 2)}
vcode3 code3 0 {vdd * (floor(code_bits / 8)  % 2)}
vcode4 code4 0 {vdd * (floor(code_bits / 16) % 2)}
vcode5 code5 0 {vdd * (floor(code_bits / 32) % 2)}
vrange range_in 0 {vdd}
vwidth0 width0 0 {vdd * (floor(width / 1)   % 2)}
vwidth1 width1 0 {vdd * (floor(width / 2)   % 2)}
vwidth2 width2 0 {vdd * (floor(width / 4)   % 2)}
vwidth3 width3 0 {vdd * (floor(width / 8)   % 2)}
vwidth4 width4 0 {vdd * (floor(width / 16)  % 2)}
vwidth5 width5 0 {vdd * (floor(width / 32)  % 2)}
vwidth6 width6 0 {vdd * (floor(width / 64)  % 2)}
vwidth7 width7 0 {vdd * (floor(width / 128) % 2)}
vgap0 gap0 0 {vdd * (floor(gap / 1)   % 2)}
vgap1 gap1 0 {vdd * (floor(gap / 2)   % 2)}
vgap2 gap2 0 {vdd * (floor(gap / 4)   % 2)}
vgap3 gap3 0 {vdd * (floor(gap / 8)   % 2)}
vgap4 gap4 0 {vdd * (floor(gap / 16)  % 2)}
vgap5 gap5 0 {vdd * (floor(gap / 32)  % 2)}
vgap6 gap6 0 {vdd * (floor(gap / 64)  % 2)}
vgap7 gap7 0 {vdd * (floor(gap / 128) % 2)}

* sequencer
xseq vdd 0 rst_n fire pd_req code0 code1 code2 code3 code4 code5 range_in
+    width0 width1 width2 width3 width4 width5 width6 width7
+    gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7
+    d0 d1 d2 d3 d4 d5 range en sp1 sp2 sn1 sn2 pd busy tp_seq_harness_paused
+    pause_at={pause_at} pause_until={pause_until}

* channel
xchannel vdd vddh 0 e1 e2 pd en d0 d1 d2 d3 d4 d5 range sp1 sp2 sn1 sn2 tame_pulse

* electrode behind the load current sense
vsense e1 e1_load 0
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg
