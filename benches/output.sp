tame-pulse output: load current and substrate current against the low-side electrode voltage, PHASE1
* ------------------------------------------------------------------------------
* output.sp  Output resistance and impact ionisation of the output stack
* ------------------------------------------------------------------------------
.include spice/tame_pulse.spice

* supplies
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}

* ------------------------------------------------------------------------------
* Controls through kit buffers: code 63, high range, PHASE1 (SP2 and SN1 on)
* ------------------------------------------------------------------------------
xbpd    0   0 0 vdd vdd pd    sky130_fd_sc_hd__buf_2
xben    vdd 0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
xbd0    vdd 0 0 vdd vdd d0    sky130_fd_sc_hd__buf_2
xbd1    vdd 0 0 vdd vdd d1    sky130_fd_sc_hd__buf_2
xbd2    vdd 0 0 vdd vdd d2    sky130_fd_sc_hd__buf_2
xbd3    vdd 0 0 vdd vdd d3    sky130_fd_sc_hd__buf_2
xbd4    vdd 0 0 vdd vdd d4    sky130_fd_sc_hd__buf_2
xbd5    vdd 0 0 vdd vdd d5    sky130_fd_sc_hd__buf_2
xbrange vdd 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbsp1   0   0 0 vdd vdd sp1   sky130_fd_sc_hd__buf_2
xbsp2   vdd 0 0 vdd vdd sp2   sky130_fd_sc_hd__buf_2
xbsn1   vdd 0 0 vdd vdd sn1   sky130_fd_sc_hd__buf_2
xbsn2   0   0 0 vdd vdd sn2   sky130_fd_sc_hd__buf_2

xchannel vdd vddh 0 e1 e2 pd en d0 d1 d2 d3 d4 d5 range sp1 sp2 sn1 sn2 tame_pulse

* resistive load from E2 to E1, current sensed into E1
rload  e2      e1_load 1
vsense e1_load e1      0

* Tight tolerances: 10 Mohm over a 0.4 V window is a 40 nA change in 1.1 mA.
.options reltol=1e-7 abstol=1e-14 vntol=1e-9

.control
* ------------------------------------------------------------------------------
* Sweep the load from 0 to about 2.5 V, the range of the low-side electrode in a pulse
* ------------------------------------------------------------------------------
save i(vsense) v(e1) v(e2) v(e1_load) v(xchannel.m) v(xchannel.x)
save @m.xchannel.xbridge.xsn1.msky130_fd_pr__nfet_g5v0d10v5[isub]
op
let rend = 2.5 / i(vsense)
let rstep = rend / 25
dc rload 1m $&rend $&rstep

let vload = v(e2) - v(e1_load)
let iout  = i(vsense)
* The extracted mirror's devices are renumbered, so the cascodes' substrate
* current is seen only through the output resistance.
let isub  = @m.xchannel.xbridge.xsn1.msky130_fd_pr__nfet_g5v0d10v5[isub]
let points = length(iout)
wrdata output.txt vload iout

* secant resistance over every 0.4 V window, and over the whole range
let rmin = 1e12
let index = 0
while index lt points - 4
  let dv = vload[index + 4] - vload[index]
  let di = abs(iout[index] - iout[index + 4])
  let r = dv / (di + 1e-18)
  if r lt rmin
    let rmin = r
  end
  let index = index + 1
end
let rwhole = (vload[points - 1] - vload[0]) / (abs(iout[0] - iout[points - 1]) + 1e-18)
let swept = vload[points - 1] gt 2.3

* stack voltages and the switch substrate share
let cascode = v(xchannel.m) - v(xchannel.x)
let switch  = v(e1) - v(xchannel.m)
let share   = abs(isub) / iout

let output_resistance_mohm = swept ? 1e-6 * rmin : 0
let output_resistance_whole_mohm = swept ? 1e-6 * rwhole : 0
let switch_substrate_ppm   = 1e6 * vecmax(share)
let current_change_ppm     = 1e6 * abs(iout[0] - iout[points - 1]) / iout[0]
let full_scale_ua          = 1e6 * iout[0]
let cascode_vds_max_v      = vecmax(cascode)
let switch_vds_max_v       = vecmax(switch)
let m_min_v                = vecmin(v(xchannel.m))
let m_max_v                = vecmax(v(xchannel.m))
let load_max_v             = vload[points - 1]
print output_resistance_mohm output_resistance_whole_mohm switch_substrate_ppm current_change_ppm full_scale_ua
print cascode_vds_max_v switch_vds_max_v m_min_v m_max_v load_max_v
.endc

.end
