tame-pulse collapse: VDD falls to 0 V in 1 ms while pulses fire, then returns
* ------------------------------------------------------------------------------
* collapse.sp  Slow VDD collapse while awake, power-up and one pulse
* ------------------------------------------------------------------------------
* FIRE is held from 10.4 us to 600 us, so pulses follow one another while VDD
* falls linearly from 200 us to 0 V at 1.2 ms. VDD stays off for 100 us and
* ramps back in 100 us. RST_N is low from 1.25 ms to 1.42 ms, as a host
* would hold it across the loss, and a last FIRE at 1.45 ms shows the
* recovery.
.param code_bits=63 width=100 gap=5 pause_at=1 pause_until=2
.include benches/common/channel_supply.spice

vdd    vdd       0 pwl(0 {vdd} 200u {vdd} 1.2m 0 1.3m 0 1.4m {vdd})
vrst   rst_src   0 pwl(0 0 2u 0 2.002u {vdd} 1.25m {vdd} 1.25m 0 1.42m 0 1.420002m {vdd})
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd} 600u {vdd} 600.002u 0
+                      1.45m 0 1.450002m {vdd} 1.47m {vdd} 1.470002m 0)

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.tran 10n 1.72m 0 200n

.control
set filetype=ascii
run
let vh     = vecmax(v(vddh))
let mid    = 0.5*vecmax(v(vdd))
let half   = 0.5*vh
let layer  = v(dl) - v(e2)
let e1_up  = v(e1) - v(vddh)
let e2_up  = v(e2) - v(vddh)
let iload  = abs(i(vsense))
let ivddh  = -i(vddh)

* loss detector
meas tran lost_rise when v(xchannel.lost)=$&half rise=1
meas tran lost_vdd  find v(vdd) when v(xchannel.lost)=$&half rise=1
meas tran lost_fall when v(xchannel.lost)=$&half fall=1 td=1.3m
meas tran back_vdd  find v(vdd) when v(xchannel.lost)=$&half fall=1 td=1.3m

* VDD off, bridge and electrode from the loss to the reset
let off_from = lost_rise + 10u
meas tran gn1_off   max v(xchannel.gn1) from=$&off_from to=1.42m
meas tran gn2_off   max v(xchannel.gn2) from=$&off_from to=1.42m
meas tran gp1_off   max v(xchannel.gp1) from=$&off_from to=1.42m
meas tran gp2_off   max v(xchannel.gp2) from=$&off_from to=1.42m
meas tran vddh_off  max ivddh           from=$&off_from to=1.42m
meas tran load_off  max iload           from=$&off_from to=1.42m
meas tran layer_off find layer at=1.3m

* collapse before the loss: electrode current and supply
meas tran vddh_fall max ivddh from=200u to=$&lost_rise
meas tran load_fall max iload from=200u to=$&lost_rise

* last pulse
meas tran p_start when v(sn1)=$&mid rise=1 td=1.43m
meas tran p_mid   when v(sn1)=$&mid fall=1 td=1.43m
meas tran p_swap  when v(sn2)=$&mid rise=1 td=1.43m
meas tran p_end   when v(sn2)=$&mid fall=1 td=1.43m
let p_from = p_start + 30u
let p_to   = p_mid - 30u
meas tran p_layer_before find layer at=$&p_start
meas tran p_q1    integ i(vsense) from=$&p_start to=$&p_mid
meas tran p_q2    integ i(vsense) from=$&p_swap  to=$&p_end
meas tran p_level avg   i(vsense) from=$&p_from  to=$&p_to

* bridge nodes over the whole run
meas tran e1_peak max e1_up
meas tran e2_peak max e2_up
meas tran e1_low  min v(e1)
meas tran e2_low  min v(e2)

let lost_vdd_v           = lost_vdd
let release_vdd_v        = back_vdd
let bottom_gate_off_v    = (gn1_off + gn2_off + abs(gn1_off - gn2_off))/2
let top_gate_off_v       = (gp1_off + gp2_off + abs(gp1_off - gp2_off))/2
let vddh_off_ua          = vddh_off*1e6
let load_off_ua          = load_off*1e6
let layer_off_mv         = layer_off*1e3
let vddh_fall_ua         = vddh_fall*1e6
let load_fall_ua         = load_fall*1e6
let e1_peak_v            = e1_peak
let e2_peak_v            = e2_peak
let e_low_v              = (e1_low + e2_low - abs(e1_low - e2_low))/2
let last_start_layer_mv  = p_layer_before*1e3
let last_full_scale_ua   = abs(p_level)*1e6
let last_mismatch_pct    = p_q1*p_q2 lt 0 ? abs(p_q1 + p_q2)/abs(p_q1)*100 : 1e9
print lost_vdd_v release_vdd_v bottom_gate_off_v top_gate_off_v vddh_off_ua load_off_ua layer_off_mv
print vddh_fall_ua load_fall_ua e1_peak_v e2_peak_v e_low_v
print last_start_layer_mv last_full_scale_ua last_mismatch_pct

listing e > listing.txt
write collapse.raw
.endc
.end
