tame-pulse drivers bench
* ------------------------------------------------------------------------------
* drivers.sp  Level shifters and gate drivers behind the sequencer
* ------------------------------------------------------------------------------

.include spice/tp_lvlshift.spice
.include spice/tp_gatedrv.spice
.include spice/tp_drvbias.spice
.include spice/tp_bridge.spice
.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include benches/common/tp_seq_harness.spice

.param vdd=1.8 vddh=5.0

.options num_threads=1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd  VDD  0 {vdd}
vddh VDDH 0 {vddh}
vss  VSS  0 0

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Reset is released at 2.2 us, PD falls at 6.5 us and takes the held FIRE.
* CODE 45, high range, WIDTH 5, GAP 2.

vrst   rst_src   0 pwl(0 0 2.2u 0 2.201u {vdd})
vfire  fire_src  0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
xbrst  rst_src   VSS VSS VDD VDD RST_N  sky130_fd_sc_hd__buf_2
xbfire fire_src  VSS VSS VDD VDD FIRE   sky130_fd_sc_hd__buf_2

rpd    PD_REQ   VSS 10k
rc0    CODE0    VDD 10k
rc1    CODE1    VSS 10k
rc2    CODE2    VDD 10k
rc3    CODE3    VDD 10k
rc4    CODE4    VSS 10k
rc5    CODE5    VDD 10k
rrange RANGE_IN VDD 10k
rw0    WIDTH0   VDD 10k
rw1    WIDTH1   VSS 10k
rw2    WIDTH2   VDD 10k
rw3    WIDTH3   VSS 10k
rw4    WIDTH4   VSS 10k
rw5    WIDTH5   VSS 10k
rw6    WIDTH6   VSS 10k
rw7    WIDTH7   VSS 10k
rg0    GAP0     VSS 10k
rg1    GAP1     VDD 10k
rg2    GAP2     VSS 10k
rg3    GAP3     VSS 10k
rg4    GAP4     VSS 10k
rg5    GAP5     VSS 10k
rg6    GAP6     VSS 10k
rg7    GAP7     VSS 10k

xseq VDD VSS RST_N FIRE PD_REQ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE_IN
+    WIDTH0 WIDTH1 WIDTH2 WIDTH3 WIDTH4 WIDTH5 WIDTH6 WIDTH7
+    GAP0 GAP1 GAP2 GAP3 GAP4 GAP5 GAP6 GAP7
+    D0 D1 D2 D3 D4 D5 RANGE EN SP1 SP2 SN1 SN2 PD BUSY tp_seq_harness

* ------------------------------------------------------------------------------
* Shifters, drivers and bridge, wired as in the channel
* ------------------------------------------------------------------------------
* The electrode model joins E1 and E2. The reference, DAC, mirror and booster
* sink the phase current from M, so the top swaps step the off switch's drain.

xls_pd   VDD VDDH VSS PD  PDH    PDH_B   VSS  LOST tp_lvlshift
xdrvbias VDD VDDH VSS PDH_B GNH LOST tp_drvbias
xls_sp1  VDD VDDH VSS SP1 SP1_H  SP1_HB  VSS  LOST tp_lvlshift
xls_sp2  VDD VDDH VSS SP2 SP2_H  SP2_HB  VSS  LOST tp_lvlshift
xls_sn1  VDD VDDH VSS SN1 SN1_H  SN1_HB  LOST VSS  tp_lvlshift
xls_sn2  VDD VDDH VSS SN2 SN2_H  SN2_HB  LOST VSS  tp_lvlshift
xdr_sp1  VDDH VDDH VSS SP1_HB GP1 tp_gatedrv slow=0
xdr_sp2  VDDH VDDH VSS SP2_HB GP2 tp_gatedrv slow=0
xdr_sn1  VDDH GNH  VSS SN1_H  GN1 tp_gatedrv slow=1
xdr_sn2  VDDH GNH  VSS SN2_H  GN2 tp_gatedrv slow=1
xbridge  VDDH VSS E1 E2 M GP1 GP2 GN1 GN2 tp_bridge

* wire loads of the channel
cw_pdh  PDH  VSS 30f
cw_gnh  GNH  VSS 60f
cw_lost LOST VSS 60f
cw_gp1  GP1  VSS 60f
cw_gp2  GP2  VSS 60f
cw_gn1  GN1  VSS 60f
cw_gn2  GN2  VSS 60f
cw_e1   E1   VSS 300f
cw_e2   E2   VSS 300f
cw_m    M    VSS 20f

* current path as in the channel
xref     VDD VDDH VSS PD IREF_DAC IREF_BOOST                tp_ref
xdac     VDD VSS PD IREF_DAC D0 D1 D2 D3 D4 D5 RANGE EN IDAC tp_dac
xmirror  VDD VSS EN IDAC VCI X XREF VG M                     tp_mirror
xboost   VDD VDDH VSS PD PDH EN IREF_BOOST XB XREFB VG VCI   tp_boost
rw_x     X    XB    sky130_fd_pr__res_generic_m1 w=0.5 l=5
rw_xref  XREF XREFB sky130_fd_pr__res_generic_m1 w=0.5 l=5
cw_iref_dac   IREF_DAC   VSS 20f
cw_iref_boost IREF_BOOST VSS 20f
cw_idac       IDAC       VSS 10f
cw_vci        VCI        VSS 5f
cw_x          X          VSS 5f
cw_xref       XREF       VSS 5f
cw_vg         VG         VSS 5f

* electrode, with the double layer scaled down twentyfold so that a phase of
* five cycles leaves it at the voltage of a full 100 us phase
rs  E1 DL 1k
cdl DL E2 5n
rf  DL E2 1meg

* ------------------------------------------------------------------------------
* Output stage with VDD absent
* ------------------------------------------------------------------------------
* Power-up: VDDH ramps up in 10 us while VDD stays at 0 V. The bottom gate
* must stay low and the top gates must end low.

vdd_off  VDD_OFF  0 0
vddh_off VDDH_OFF 0 pwl(0 0 10u {vddh})
xboff    VSS VSS VSS VDD_OFF VDD_OFF SN_OFF sky130_fd_sc_hd__buf_2
xrboff   VSS VSS VSS VDD_OFF VDD_OFF SP_OFF sky130_fd_sc_hd__buf_2
xbias_o  VDD_OFF VDDH_OFF VSS PDH_B_O GNH_O LOST_O tp_drvbias
xlp_off  VDD_OFF VDDH_OFF VSS VSS PDH_O PDH_B_O VSS LOST_O tp_lvlshift
xls_off  VDD_OFF VDDH_OFF VSS SN_OFF OFF_H OFF_HB LOST_O VSS tp_lvlshift
xlt1_off VDD_OFF VDDH_OFF VSS SP_OFF T1_H T1_HB VSS LOST_O tp_lvlshift
xlt2_off VDD_OFF VDDH_OFF VSS SP_OFF T2_H T2_HB VSS LOST_O tp_lvlshift
xdr_off  VDDH_OFF GNH_O    VSS OFF_H  GN_OFF  tp_gatedrv slow=1
xdn2_off VDDH_OFF GNH_O    VSS OFF_H  GN2_OFF tp_gatedrv slow=1
xdp_off  VDDH_OFF VDDH_OFF VSS T1_HB  GP_OFF  tp_gatedrv slow=0
xdp2_off VDDH_OFF VDDH_OFF VSS T2_HB  GP2_OFF tp_gatedrv slow=0
xbr_off  VDDH_OFF VSS E1_O E2_O M_O GP_OFF GP2_OFF GN_OFF GN2_OFF tp_bridge
cw_gn_o  GN_OFF  VSS 60f
cw_gn2_o GN2_OFF VSS 60f
cw_gp_o  GP_OFF  VSS 60f
cw_gp2_o GP2_OFF VSS 60f
cw_e1_o  E1_O    VSS 300f
cw_e2_o  E2_O    VSS 300f
cw_m_o   M_O     VSS 150f
rs_o     E1_O DL_O 1k
cdl_o    DL_O E2_O 100n
rf_o     DL_O E2_O 1meg

* Collapse: both supplies up, SN1 and SP2 on as in PHASE1, then VDD falls to
* 0 V in 1 us from 14 us. SN1 must end off and both top switches on.

vdd_c    VDD_C  0 pwl(0 {vdd} 14u {vdd} 15u 0)
xbsn_c   VDD_C  VSS VSS VDD_C VDD_C SN1_C sky130_fd_sc_hd__buf_2
xbsp1_c  VSS    VSS VSS VDD_C VDD_C SP1_C sky130_fd_sc_hd__buf_2
xbsp2_c  VDD_C  VSS VSS VDD_C VDD_C SP2_C sky130_fd_sc_hd__buf_2
xbsn2_c  VSS    VSS VSS VDD_C VDD_C SN2_C sky130_fd_sc_hd__buf_2
xbpd_c   VSS    VSS VSS VDD_C VDD_C PD_C  sky130_fd_sc_hd__buf_2
xlp_c    VDD_C VDDH VSS PD_C  PDH_C  PDH_B_C VSS    LOST_C tp_lvlshift
xbias_c  VDD_C VDDH VSS PDH_B_C GNH_C LOST_C tp_drvbias
xl1_c    VDD_C VDDH VSS SP1_C SP1_HC SP1_HBC VSS    LOST_C tp_lvlshift
xl2_c    VDD_C VDDH VSS SP2_C SP2_HC SP2_HBC VSS    LOST_C tp_lvlshift
xl3_c    VDD_C VDDH VSS SN1_C SN1_HC SN1_HBC LOST_C VSS    tp_lvlshift
xl4_c    VDD_C VDDH VSS SN2_C SN2_HC SN2_HBC LOST_C VSS    tp_lvlshift
xd1_c    VDDH VDDH  VSS SP1_HBC GP1_C tp_gatedrv slow=0
xd2_c    VDDH VDDH  VSS SP2_HBC GP2_C tp_gatedrv slow=0
xd3_c    VDDH GNH_C VSS SN1_HC  GN1_C tp_gatedrv slow=1
xd4_c    VDDH GNH_C VSS SN2_HC  GN2_C tp_gatedrv slow=1
xbr_c    VDDH VSS E1_C E2_C M_C GP1_C GP2_C GN1_C GN2_C tp_bridge
cw_gp1_c GP1_C VSS 60f
cw_gp2_c GP2_C VSS 60f
cw_gn1_c GN1_C VSS 60f
cw_gn2_c GN2_C VSS 60f
cw_e1_c  E1_C  VSS 300f
cw_e2_c  E2_C  VSS 300f
cw_m_c   M_C   VSS 150f
rs_c     E1_C DL_C 1k
cdl_c    DL_C E2_C 100n
rf_c     DL_C E2_C 1meg

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
* Every figure starts at a failing value, which a missing event leaves.

.tran 5n 31u 0 20n

.control
run
wrdata top_off.txt v(vddh_off) v(gp_off) v(gp2_off)
let vh     = vecmax(v(vddh))
let vd     = vecmax(v(vdd))
let low    = 0.1*vh
let high   = 0.9*vh
let half   = 0.5*vh
let mid    = 0.5*vd

* phase lengths from the buffered sequencer outputs
let phase1 = 1
let phase2 = 1
let gap    = 1
let wake   = 1
meas tran phase1 trig v(sp1) val=$&mid fall=1 targ v(en)  val=$&mid fall=1
meas tran phase2 trig v(sp2) val=$&mid fall=2 targ v(en)  val=$&mid fall=2
meas tran gap    trig v(sn1) val=$&mid fall=1 targ v(sn2) val=$&mid rise=1
meas tran wake   trig v(pd)  val=$&mid fall=1 targ v(en)  val=$&mid rise=1
meas tran d0 find v(d0) at=15u
meas tran d1 find v(d1) at=15u
meas tran d2 find v(d2) at=15u
meas tran d3 find v(d3) at=15u
meas tran d4 find v(d4) at=15u
meas tran d5 find v(d5) at=15u
let code = (d0 gt mid) + 2*(d1 gt mid) + 4*(d2 gt mid) + 8*(d3 gt mid) + 16*(d4 gt mid) + 32*(d5 gt mid)

* top gates, 10-90 %
let gp1_rise = 1
let gp1_fall = 1
let gp2_rise = 1
let gp2_fall = 1
meas tran gp1_rise trig v(gp1) val=$&low  rise=1 td=5u targ v(gp1) val=$&high rise=1 td=5u
meas tran gp1_fall trig v(gp1) val=$&high fall=1 td=5u targ v(gp1) val=$&low  fall=1 td=5u
meas tran gp2_rise trig v(gp2) val=$&low  rise=1 td=5u targ v(gp2) val=$&high rise=1 td=5u
meas tran gp2_fall trig v(gp2) val=$&high fall=1 td=5u targ v(gp2) val=$&low  fall=1 td=5u

* bottom gates, 10-90 % of their own swing from VSS to GNH
let sn1_on  = 1
let sn1_off = 1
let sn2_on  = 1
let sn2_off = 1
meas tran sn1_on  when v(sn1)=$&mid rise=1 td=5u
meas tran sn1_off when v(sn1)=$&mid fall=1 td=5u
meas tran sn2_on  when v(sn2)=$&mid rise=1 td=5u
meas tran sn2_off when v(sn2)=$&mid fall=1 td=5u
let gn1_at = sn1_off - 20n
let gn2_at = sn2_off - 20n
meas tran gn1_top find v(gn1) at=$&gn1_at
meas tran gn2_top find v(gn2) at=$&gn2_at
let gn1_low  = 0.1*gn1_top
let gn1_high = 0.9*gn1_top
let gn2_low  = 0.1*gn2_top
let gn2_high = 0.9*gn2_top
let gn1_rise = 1
let gn1_fall = 1
let gn2_rise = 1
let gn2_fall = 1
meas tran gn1_rise trig v(gn1) val=$&gn1_low  rise=1 td=$&sn1_on  targ v(gn1) val=$&gn1_high rise=1 td=$&sn1_on
meas tran gn1_fall trig v(gn1) val=$&gn1_high fall=1 td=$&sn1_off targ v(gn1) val=$&gn1_low  fall=1 td=$&sn1_off
meas tran gn2_rise trig v(gn2) val=$&gn2_low  rise=1 td=$&sn2_on  targ v(gn2) val=$&gn2_high rise=1 td=$&sn2_on
meas tran gn2_fall trig v(gn2) val=$&gn2_high fall=1 td=$&sn2_off targ v(gn2) val=$&gn2_low  fall=1 td=$&sn2_off

* off bottom gates while the top switches swap
let hold1_from = sn1_off + 1u
let hold2_to   = sn2_on - 50n
let gn1_held = 1e9
let gn2_held = 1e9
meas tran gn1_held max v(gn1) from=$&hold1_from to=$&sn2_off
meas tran gn2_held max v(gn2) from=6u to=$&hold2_to
meas tran gnh_arm find v(gnh) at=$&sn1_on
meas tran gnh_end find v(gnh) at=$&gn2_at
let e1_step = 0
meas tran e1_low  min v(e1) from=$&hold1_from to=$&sn2_off
meas tran e1_high max v(e1) from=$&hold1_from to=$&sn2_off
let e1_step = e1_high - e1_low

* shifter delays, input at VDD/2 to output at VDDH/2
let pd_fall     = 1e-3
let sp1_up      = 1e-3
let sp1_down    = 1e-3
let sp1_b_up    = 1e-3
let sp1_b_down  = 1e-3
let sn1_up      = 1e-3
let sn1_down    = 1e-3
meas tran pd_fall    trig v(pd)  val=$&mid fall=1 td=5u targ v(pdh)    val=$&half fall=1 td=5u
meas tran sp1_up     trig v(sp1) val=$&mid rise=1 td=5u targ v(sp1_h)  val=$&half rise=1 td=5u
meas tran sp1_down   trig v(sp1) val=$&mid fall=1 td=5u targ v(sp1_h)  val=$&half fall=1 td=5u
meas tran sp1_b_up   trig v(sp1) val=$&mid fall=1 td=5u targ v(sp1_hb) val=$&half rise=1 td=5u
meas tran sp1_b_down trig v(sp1) val=$&mid rise=1 td=5u targ v(sp1_hb) val=$&half fall=1 td=5u
meas tran sn1_up     trig v(sn1) val=$&mid rise=1 td=5u targ v(sn1_h)  val=$&half rise=1 td=5u
meas tran sn1_down   trig v(sn1) val=$&mid fall=1 td=5u targ v(sn1_h)  val=$&half fall=1 td=5u

let delays = vector(7)
let delays[0] = pd_fall
let delays[1] = sp1_up
let delays[2] = sp1_down
let delays[3] = sp1_b_up
let delays[4] = sp1_b_down
let delays[5] = sn1_up
let delays[6] = sn1_down

* VDD absent, largest voltage across the input inverter and its driver
let gn_off_max = 1e9
meas tran gn_off_max max v(gn_off)
let thin_in    = vecmax(abs(v(sn_off)))
let thin_inb   = vecmax(abs(v(xls_off.inb)))
let thin_pair  = vecmax(abs(v(xls_off.inb) - v(sn_off)))
let thin_nodes = (thin_in + thin_inb + abs(thin_in - thin_inb))/2
let thin_max   = (thin_nodes + thin_pair + abs(thin_nodes - thin_pair))/2

* VDD absent, states at the end of the power-up and of the collapse
meas tran vddh_off_end find v(vddh_off) at=30u
meas tran gp_off_end   find v(gp_off)   at=30u
meas tran gp2_off_end  find v(gp2_off)  at=30u
meas tran gn2_off_max  max  v(gn2_off)
meas tran vdd_c_end    find v(vdd_c)    at=30u
meas tran gn1_c_before find v(gn1_c)    at=13u
meas tran gp1_c_before find v(gp1_c)    at=13u
meas tran gn1_c_end    find v(gn1_c)    at=30u
meas tran gn2_c_end    find v(gn2_c)    at=30u
meas tran gp1_c_end    find v(gp1_c)    at=30u
meas tran gp2_c_end    find v(gp2_c)    at=30u
let powered    = vddh_off_end gt 0.9*vh
let collapsed  = (vdd_c_end lt 0.1) * (gn1_c_before gt 0.5*vh) * (gp1_c_before gt 0.9*vh)
let top_up     = (gp_off_end + gp2_off_end + abs(gp_off_end - gp2_off_end))/2
let top_c      = (gp1_c_end + gp2_c_end + abs(gp1_c_end - gp2_c_end))/2
let top_worst  = (top_up + top_c + abs(top_up - top_c))/2
let bottom_c   = (gn1_c_end + gn2_c_end + abs(gn1_c_end - gn2_c_end))/2
let bottom_up  = (gn_off_max + gn2_off_max + abs(gn_off_max - gn2_off_max))/2

let phase1_us            = phase1*1e6
let phase2_us            = phase2*1e6
let gap_us               = gap*1e6
let wake_us              = wake*1e6
let seq_code             = code
let top_rise             = (gp1_rise + gp2_rise + abs(gp1_rise - gp2_rise))/2
let top_fall             = (gp1_fall + gp2_fall + abs(gp1_fall - gp2_fall))/2
let top_edge_ns          = 1e9*(top_rise + top_fall + abs(top_rise - top_fall))/2
let top_skew1            = abs(gp1_rise - gp1_fall)
let top_skew2            = abs(gp2_rise - gp2_fall)
let top_missing          = (gp1_rise gt 1m) + (gp1_fall gt 1m) + (gp2_rise gt 1m) + (gp2_fall gt 1m)
let top_edge_mismatch_ns = 1e9*(top_skew1 + top_skew2 + abs(top_skew1 - top_skew2))/2 + 1e9*top_missing
let gn1_min              = (gn1_rise + gn1_fall - abs(gn1_rise - gn1_fall))/2
let gn2_min              = (gn2_rise + gn2_fall - abs(gn2_rise - gn2_fall))/2
let gn1_max              = (gn1_rise + gn1_fall + abs(gn1_rise - gn1_fall))/2
let gn2_max              = (gn2_rise + gn2_fall + abs(gn2_rise - gn2_fall))/2
let bottom_edge_min_ns   = 1e9*(gn1_min + gn2_min - abs(gn1_min - gn2_min))/2
let bottom_edge_max_ns   = 1e9*(gn1_max + gn2_max + abs(gn1_max - gn2_max))/2
let shift_delay_ns       = 1e9*vecmax(delays)
let bottom_gate_off_v    = bottom_up
let thin_oxide_max_v     = thin_max
let top_gate_without_vdd_v       = powered*collapsed ? top_worst : 1e9
let bottom_gate_after_collapse_v = collapsed ? bottom_c : 1e9
let bottom_gate_held_v   = (gn1_held + gn2_held + abs(gn1_held - gn2_held))/2
let drain_step_v         = e1_step
let gnh_v                = (gn1_top + gn2_top + abs(gn1_top - gn2_top))/2
let gnh_settle_mv        = 1e3*abs(gnh_arm - gnh_end)

print phase1_us phase2_us gap_us wake_us seq_code
print top_edge_ns top_edge_mismatch_ns bottom_edge_min_ns bottom_edge_max_ns shift_delay_ns
print bottom_gate_off_v thin_oxide_max_v
print top_gate_without_vdd_v bottom_gate_after_collapse_v bottom_gate_held_v drain_step_v gnh_v gnh_settle_mv
.endc

.end
