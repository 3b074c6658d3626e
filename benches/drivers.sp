tame-pulse drivers bench
* ------------------------------------------------------------------------------
* drivers.sp  Level shifters and gate drivers behind the sequencer
* ------------------------------------------------------------------------------

.include spice/tp_lvlshift.spice
.include spice/tp_gatedrv.spice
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

vclk   clk_src   0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst   rst_src   0 pwl(0 0 2.2u 0 2.201u {vdd})
vfire  fire_src  0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
xbclk  clk_src   VSS VSS VDD VDD CLK    sky130_fd_sc_hd__buf_2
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

xseq VDD VSS CLK RST_N FIRE PD_REQ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE_IN
+    WIDTH0 WIDTH1 WIDTH2 WIDTH3 WIDTH4 WIDTH5 WIDTH6 WIDTH7
+    GAP0 GAP1 GAP2 GAP3 GAP4 GAP5 GAP6 GAP7
+    D0 D1 D2 D3 D4 D5 RANGE EN SP1 SP2 SN1 SN2 PD BUSY tp_seq_harness

* ------------------------------------------------------------------------------
* Shifters and drivers, wired as in the channel
* ------------------------------------------------------------------------------
* Each gate load is 0.5 pF of switch gate plus 60 fF of wire.

xls_pd  VDD VDDH VSS PD  PDH    PDH_B   tp_lvlshift
xls_sp1 VDD VDDH VSS SP1 SP1_H  SP1_HB  tp_lvlshift
xls_sp2 VDD VDDH VSS SP2 SP2_H  SP2_HB  tp_lvlshift
xls_sn1 VDD VDDH VSS SN1 SN1_H  SN1_HB  tp_lvlshift
xls_sn2 VDD VDDH VSS SN2 SN2_H  SN2_HB  tp_lvlshift
xdr_sp1 VDDH VSS SP1_HB GP1 tp_gatedrv slow=0
xdr_sp2 VDDH VSS SP2_HB GP2 tp_gatedrv slow=0
xdr_sn1 VDDH VSS SN1_H  GN1 tp_gatedrv slow=1
xdr_sn2 VDDH VSS SN2_H  GN2 tp_gatedrv slow=1

cpdh PDH VSS 50f
cgp1 GP1 VSS 560f
cgp2 GP2 VSS 560f
cgn1 GN1 VSS 560f
cgn2 GN2 VSS 560f

* ------------------------------------------------------------------------------
* Bottom switch path with VDD absent
* ------------------------------------------------------------------------------
* VDDH ramps up in 10 us while VDD stays at 0 V, and GN_OFF must stay low.

vdd_off  VDD_OFF  0 0
vddh_off VDDH_OFF 0 pwl(0 0 10u {vddh})
xboff   VSS VSS VSS VDD_OFF VDD_OFF SN_OFF sky130_fd_sc_hd__buf_2
xls_off VDD_OFF VDDH_OFF VSS SN_OFF OFF_H OFF_HB tp_lvlshift
xdr_off VDDH_OFF VSS OFF_H  GN_OFF tp_gatedrv slow=1
xdp_off VDDH_OFF VSS OFF_HB GP_OFF tp_gatedrv slow=0
cgn_off GN_OFF VSS 560f
cgp_off GP_OFF VSS 560f

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
* Every figure starts at a failing value, which a missing event leaves.

.tran 5n 31u

.control
run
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

* bottom gates, 10-90 %
let gn1_rise = 1
let gn1_fall = 1
let gn2_rise = 1
let gn2_fall = 1
meas tran gn1_rise trig v(gn1) val=$&low  rise=1 td=5u targ v(gn1) val=$&high rise=1 td=5u
meas tran gn1_fall trig v(gn1) val=$&high fall=1 td=5u targ v(gn1) val=$&low  fall=1 td=5u
meas tran gn2_rise trig v(gn2) val=$&low  rise=1 td=5u targ v(gn2) val=$&high rise=1 td=5u
meas tran gn2_fall trig v(gn2) val=$&high fall=1 td=5u targ v(gn2) val=$&low  fall=1 td=5u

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
let bottom_gate_off_v    = gn_off_max
let thin_oxide_max_v     = thin_max

print phase1_us phase2_us gap_us wake_us seq_code
print top_edge_ns top_edge_mismatch_ns bottom_edge_min_ns bottom_edge_max_ns shift_delay_ns
print bottom_gate_off_v thin_oxide_max_v
.endc

.end
