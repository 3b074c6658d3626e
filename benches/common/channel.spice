* ------------------------------------------------------------------------------
* channel.spice  Channel, sequencer and load sense for benches
* ------------------------------------------------------------------------------
* The including deck sets code_bits (0 to 63), width, gap, clock_cycles (the
* number of clock pulses) and reset_at (the start of a second, one-cycle
* RST_N pulse), drives the nodes pdreq_src, fire_src and range_in, and
* connects its load from e1_load to e2.

.include spice/tame_pulse.spice
.include benches/common/tp_seq_harness.spice

* supplies
vdd   vdd   0 {vdd}
vddh  vddh  0 {vddh}

* controls through kit buffers
vrst    rst_src   0 pwl(0 0 2u 0 2.002u {vdd} {reset_at} {vdd} {reset_at + 2n} 0
+                         {reset_at + 1u} 0 {reset_at + 1.002u} {vdd})
xbrst   rst_src   0 0 vdd vdd rst_n  sky130_fd_sc_hd__buf_2
xbpdreq pdreq_src 0 0 vdd vdd pd_req sky130_fd_sc_hd__buf_2
xbfire  fire_src  0 0 vdd vdd fire   sky130_fd_sc_hd__buf_2

* settings
* CODE follows code_bits, and code_next from code_next_at on. A deck that
* steps the code sets both after including this file.
.param code_next={code_bits} code_next_at=1
vcode0 code0 0 pwl(0 {vdd * (floor(code_bits / 1) % 2)} {code_next_at} {vdd * (floor(code_bits / 1) % 2)} {code_next_at + 2n} {vdd * (floor(code_next / 1) % 2)})
vcode1 code1 0 pwl(0 {vdd * (floor(code_bits / 2) % 2)} {code_next_at} {vdd * (floor(code_bits / 2) % 2)} {code_next_at + 2n} {vdd * (floor(code_next / 2) % 2)})
vcode2 code2 0 pwl(0 {vdd * (floor(code_bits / 4) % 2)} {code_next_at} {vdd * (floor(code_bits / 4) % 2)} {code_next_at + 2n} {vdd * (floor(code_next / 4) % 2)})
vcode3 code3 0 pwl(0 {vdd * (floor(code_bits / 8) % 2)} {code_next_at} {vdd * (floor(code_bits / 8) % 2)} {code_next_at + 2n} {vdd * (floor(code_next / 8) % 2)})
vcode4 code4 0 pwl(0 {vdd * (floor(code_bits / 16) % 2)} {code_next_at} {vdd * (floor(code_bits / 16) % 2)} {code_next_at + 2n} {vdd * (floor(code_next / 16) % 2)})
vcode5 code5 0 pwl(0 {vdd * (floor(code_bits / 32) % 2)} {code_next_at} {vdd * (floor(code_bits / 32) % 2)} {code_next_at + 2n} {vdd * (floor(code_next / 32) % 2)})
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
+    d0 d1 d2 d3 d4 d5 range en sp1 sp2 sn1 sn2 pd busy tp_seq_harness
+    cycles={clock_cycles}

* channel
xchannel vdd vddh 0 e1 e2 pd en d0 d1 d2 d3 d4 d5 range sp1 sp2 sn1 sn2 tame_pulse

* load current sense, the load itself is the deck's
vsense e1 e1_load 0
