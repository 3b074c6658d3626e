* ------------------------------------------------------------------------------
* ramp_body.spice  Supply ramp, reset, wake and one pulse
* ------------------------------------------------------------------------------
* VDD ramps from 0 V at t = 0 with VDDH present from the start. With held=1
* RST_N stays low through the ramp and the sequencer clock pauses from 5.9 us
* until 10.9 us after the ramp. With held=0 RST_N is high from the start, the
* clock runs, and a one-cycle reset follows the ramp. RST_N is released 20 us
* after the ramp, and the channel then wakes and fires one pulse of code 63,
* high range, 100 us phases.
*
* The clock is a digital event and forces no analog step while the outputs
* stand still, so tmax sets the step through the ramp. A step longer than the
* 250 ns output delay of d_cosim can still end a run with a time reversal in
* the Icarus shim, and the 10 ms ramp did so with the clock running through
* it, hence the pause.
.param release={ramp + 20u}
.param pause_at={held ? 5.9u : 1}
.param pause_until={held ? ramp + 10.9u : 2}
.csparam release={release}
.include benches/common/channel_supply.spice

vdd    vdd       0 pwl(0 0 {ramp} {vdd})
vrst   rst_src   0 pwl(0 {held ? 0 : vdd} {release - 1u} {held ? 0 : vdd} {release - 1u + 2n} 0
+                      {release} 0 {release + 2n} {vdd})
vpdreq pdreq_src 0 pwl(0 {vdd} {release + 20.2u} {vdd} {release + 20.202u} 0)
vfire  fire_src  0 pwl(0 0 {release + 20.4u} 0 {release + 20.402u} {vdd}
+                      {release + 40u} {vdd} {release + 40.002u} 0)

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.tran 1u {release + 250u} 0 {tmax}

.control
set filetype=ascii
run
let vh      = vecmax(v(vddh))
let half    = 0.5*vh
let iload   = abs(i(vsense))
let ivddh   = -i(vddh)
let gate_n  = v(xchannel.gn1) + v(xchannel.gn2)
let layer   = v(dl) - v(e2)
let at_end  = release - 0.5u

* supply ramp up to the release of RST_N
meas tran lost_fall  when v(xchannel.lost)=$&half fall=1
meas tran lost_vdd   find v(vdd) when v(xchannel.lost)=$&half fall=1
meas tran load_peak  max iload  from=0 to=$&at_end
meas tran load_q     integ i(vsense) from=0 to=$&at_end
meas tran gn1_peak   max v(xchannel.gn1) from=0 to=$&at_end
meas tran gn2_peak   max v(xchannel.gn2) from=0 to=$&at_end
meas tran gp1_peak   max v(xchannel.gp1) from=0 to=$&at_end
meas tran gp2_peak   max v(xchannel.gp2) from=0 to=$&at_end
meas tran vddh_peak  max ivddh from=0 to=$&at_end
meas tran vddh_end   find ivddh at=$&at_end
meas tran layer_peak max layer from=0 to=$&at_end
meas tran layer_min  min layer from=0 to=$&at_end

let ramp_lost_vdd_v       = lost_vdd
let ramp_load_peak_ua     = load_peak*1e6
let ramp_load_charge_pc   = load_q*1e12
let ramp_bottom_gate_v    = (gn1_peak + gn2_peak + abs(gn1_peak - gn2_peak))/2
let ramp_top_gate_v       = (gp1_peak + gp2_peak + abs(gp1_peak - gp2_peak))/2
let ramp_vddh_peak_ua     = vddh_peak*1e6
let ramp_vddh_end_ua      = vddh_end*1e6
let ramp_double_layer_mv  = 1e3*(abs(layer_peak) + abs(layer_min) + abs(abs(layer_peak) - abs(layer_min)))/2
print ramp_lost_vdd_v ramp_load_peak_ua ramp_load_charge_pc ramp_bottom_gate_v ramp_top_gate_v
let ramp_time_points      = length(time)
print ramp_vddh_peak_ua ramp_vddh_end_ua ramp_double_layer_mv ramp_time_points

wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
listing e > listing.txt
write ramp.raw
.endc
