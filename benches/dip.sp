tame-pulse dip: VDD dips below the loss threshold in the middle of PHASE1
* ------------------------------------------------------------------------------
* dip.sp  VDD dip while awake, then a second pulse
* ------------------------------------------------------------------------------
* The first pulse starts as in the pulse bench. At 60 us, halfway through
* PHASE1, VDD falls to dip_level in 0.5 us, stays there 10 us and returns in
* 0.5 us. RST_N stays high, so the sequencer runs on. A second FIRE at 300 us
* fires the pulse that shows the recovery.
.param code_bits=63 width=100 gap=5 dip_level=0.6 pause_at=1 pause_until=2
.include benches/common/channel_supply.spice

vdd    vdd       0 pwl(0 {vdd} 60u {vdd} 60.5u {dip_level} 70.5u {dip_level} 71u {vdd})
vrst   rst_src   0 pwl(0 0 2u 0 2.002u {vdd})
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd} 30u {vdd} 30.002u 0
+                      300u 0 300.002u {vdd} 320u {vdd} 320.002u 0)

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.tran 10n 560u 0 200n

.control
set filetype=ascii
run
let vh     = vecmax(v(vddh))
let mid    = 0.5*vecmax(v(vdd))
let half   = 0.5*vh
let layer  = v(dl) - v(e2)
let e1_up  = v(e1) - v(vddh)
let e2_up  = v(e2) - v(vddh)
let ivddh  = -i(vddh)

* loss detector
meas tran lost_rise when v(xchannel.lost)=$&half rise=1
meas tran lost_vdd  find v(vdd) when v(xchannel.lost)=$&half rise=1
meas tran lost_fall when v(xchannel.lost)=$&half fall=1 td=60u

* first pulse, cut by the dip
meas tran p1_start when v(sn1)=$&mid rise=1
meas tran p1_swap  when v(sn2)=$&mid rise=1
meas tran p1_end   when v(sn2)=$&mid fall=1
let p1_after = p1_end + 1u
meas tran p1_q1    integ i(vsense) from=$&p1_start to=$&p1_swap
meas tran p1_q2    integ i(vsense) from=$&p1_swap  to=$&p1_after
meas tran p1_layer find layer at=$&p1_after

* bridge while LOST is high
let lost_to = lost_fall - 0.2u
meas tran gn1_lost max v(xchannel.gn1) from=$&lost_rise to=$&lost_to
meas tran gp1_lost max v(xchannel.gp1) from=$&lost_rise to=$&lost_to
meas tran gp2_lost max v(xchannel.gp2) from=$&lost_rise to=$&lost_to
meas tran vddh_lost max ivddh from=$&lost_rise to=$&lost_to

* second pulse
meas tran p2_start when v(sn1)=$&mid rise=1 td=280u
meas tran p2_mid   when v(sn1)=$&mid fall=1 td=280u
meas tran p2_swap  when v(sn2)=$&mid rise=1 td=280u
meas tran p2_end   when v(sn2)=$&mid fall=1 td=280u
let p2_from = p2_start + 30u
let p2_to   = p2_mid - 30u
meas tran p2_layer_before find layer at=$&p2_start
meas tran p2_q1    integ i(vsense) from=$&p2_start to=$&p2_mid
meas tran p2_q2    integ i(vsense) from=$&p2_swap  to=$&p2_end
meas tran p2_level avg   i(vsense) from=$&p2_from  to=$&p2_to

* bridge nodes over the whole run
meas tran e1_peak max e1_up
meas tran e2_peak max e2_up
meas tran e1_low  min v(e1)
meas tran e2_low  min v(e2)

let lost_vdd_v            = lost_vdd
let lost_us               = (lost_fall - lost_rise)*1e6
let first_phase1_nc       = abs(p1_q1)*1e9
let first_phase2_nc       = abs(p1_q2)*1e9
let first_left_nc         = abs(p1_layer)*100
let first_layer_mv        = p1_layer*1e3
let second_start_layer_mv = p2_layer_before*1e3
let bottom_gate_lost_v    = gn1_lost
let top_gate_lost_v       = (gp1_lost + gp2_lost + abs(gp1_lost - gp2_lost))/2
let vddh_lost_ua          = vddh_lost*1e6
let e1_peak_v             = e1_peak
let e2_peak_v             = e2_peak
let e_low_v               = (e1_low + e2_low - abs(e1_low - e2_low))/2
let second_full_scale_ua  = abs(p2_level)*1e6
let second_mismatch_pct   = p2_q1*p2_q2 lt 0 ? abs(p2_q1 + p2_q2)/abs(p2_q1)*100 : 1e9
print lost_vdd_v lost_us first_phase1_nc first_phase2_nc first_left_nc first_layer_mv second_start_layer_mv
print bottom_gate_lost_v top_gate_lost_v vddh_lost_ua e1_peak_v e2_peak_v e_low_v
print second_full_scale_ua second_mismatch_pct

listing e > listing.txt
write dip.raw
.endc
.end
