tame-pulse compliance: full-scale current against load voltage, PHASE1
* ------------------------------------------------------------------------------
* compliance.sp  Output current flatness up to a 3.0 V load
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

.options reltol=1e-5 abstol=1e-12

.control
* ------------------------------------------------------------------------------
* Sweep the load in steps of about 0.1 V up to 3.3 V
* ------------------------------------------------------------------------------
* Kept short: the whole channel takes about half a second a point.
op
let rend = 3.4 / i(vsense)
let rstep = rend / 34
dc rload 1m $&rend $&rstep
let vload = v(e2) - v(e1_load)
let iout = i(vsense)
let iout_zero = iout[0]
meas dc iout_three find iout when vload=3.0
let inside = vload le 3.0
let change = vecmax(abs(iout - iout_zero) * inside)
let change_three = abs(iout_three - iout_zero)
if change_three gt change
  let change = change_three
end
let current_change_pct = 100 * change / iout_zero
let full_scale_ua = 1e6 * iout_zero
let current_at_3v_ua = 1e6 * iout_three
echo "current_change_pct = $&current_change_pct"
echo "full_scale_ua = $&full_scale_ua"
echo "current_at_3v_ua = $&current_at_3v_ua"

* ------------------------------------------------------------------------------
* Operating point at exactly 3.0 V across the load
* ------------------------------------------------------------------------------
let rthree = 3.0 / iout_three
alter rload = rthree
op
let rthree = 3.0 / i(vsense)
alter rload = rthree
op
let load_v = v(e2) - v(e1_load)

* top switch SP2, source at VDDH
let vds = v(vddh) - v(e2)
let vdsat = abs(@m.xchannel.xbridge.xsp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sp2_drop_mv = 1e3 * vds
let sp2_vds_margin_mv = 1e3 * (vds - vdsat)

* bottom switch SN1, source at M
let vds = v(e1) - v(xchannel.m)
let vdsat = @m.xchannel.xbridge.xsn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sn1_drop_mv = 1e3 * vds
let sn1_vds_margin_mv = 1e3 * (vds - vdsat)

* output cascode and mirror units, by node voltage because the drawn
* mirror's devices are renumbered on extraction
let cascode_vds_mv = 1e3 * (v(xchannel.m) - v(xchannel.x))
let x_mv = 1e3 * v(xchannel.x)
let xref_mv = 1e3 * v(xchannel.xref)
let m_v = v(xchannel.m)

echo "load_v = $&load_v"
echo "sp2_vds_margin_mv = $&sp2_vds_margin_mv"
echo "sn1_vds_margin_mv = $&sn1_vds_margin_mv"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "sp2_drop_mv = $&sp2_drop_mv"
echo "sn1_drop_mv = $&sn1_drop_mv"
echo "x_mv = $&x_mv"
echo "xref_mv = $&xref_mv"
echo "m_v = $&m_v"
.endc
.end
