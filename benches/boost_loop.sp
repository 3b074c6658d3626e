tame-pulse boost_loop: gain-boost loop gain at code 1 low and code 63 high
* ------------------------------------------------------------------------------
* boost_loop.sp  Loop gain and phase margin of the gain-boost loop
* ------------------------------------------------------------------------------
* The loop is opened at both booster inputs. Each input reaches the mirror
* through a short metal wire that carries no DC, and only the AC value of that
* wire is raised, so the operating point is the closed-loop one. The test
* signal drives the booster's X input, its XREF input is held at AC ground, and
* the return is the difference X - XREF that the booster would see.
.include spice/tame_pulse.spice

* supplies
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}

* ------------------------------------------------------------------------------
* Code 1 of the low range, PHASE1, 1 kOhm load
* ------------------------------------------------------------------------------
xlpd    0   0 0 vdd vdd low_pd    sky130_fd_sc_hd__buf_2
xlen    vdd 0 0 vdd vdd low_en    sky130_fd_sc_hd__buf_2
xld0    vdd 0 0 vdd vdd low_d0    sky130_fd_sc_hd__buf_2
xld1    0   0 0 vdd vdd low_d1    sky130_fd_sc_hd__buf_2
xld2    0   0 0 vdd vdd low_d2    sky130_fd_sc_hd__buf_2
xld3    0   0 0 vdd vdd low_d3    sky130_fd_sc_hd__buf_2
xld4    0   0 0 vdd vdd low_d4    sky130_fd_sc_hd__buf_2
xld5    0   0 0 vdd vdd low_d5    sky130_fd_sc_hd__buf_2
xlrange 0   0 0 vdd vdd low_range sky130_fd_sc_hd__buf_2
xlsp1   0   0 0 vdd vdd low_sp1   sky130_fd_sc_hd__buf_2
xlsp2   vdd 0 0 vdd vdd low_sp2   sky130_fd_sc_hd__buf_2
xlsn1   vdd 0 0 vdd vdd low_sn1   sky130_fd_sc_hd__buf_2
xlsn2   0   0 0 vdd vdd low_sn2   sky130_fd_sc_hd__buf_2

xlow vdd vddh 0 low_e1 low_e2 low_pd low_en low_d0 low_d1 low_d2 low_d3 low_d4 low_d5
+    low_range low_sp1 low_sp2 low_sn1 low_sn2 tame_pulse
rlow low_e2 low_e1 1k

* ------------------------------------------------------------------------------
* Code 63 of the high range, PHASE1, 1 kOhm load
* ------------------------------------------------------------------------------
xhpd    0   0 0 vdd vdd high_pd    sky130_fd_sc_hd__buf_2
xhen    vdd 0 0 vdd vdd high_en    sky130_fd_sc_hd__buf_2
xhd0    vdd 0 0 vdd vdd high_d0    sky130_fd_sc_hd__buf_2
xhd1    vdd 0 0 vdd vdd high_d1    sky130_fd_sc_hd__buf_2
xhd2    vdd 0 0 vdd vdd high_d2    sky130_fd_sc_hd__buf_2
xhd3    vdd 0 0 vdd vdd high_d3    sky130_fd_sc_hd__buf_2
xhd4    vdd 0 0 vdd vdd high_d4    sky130_fd_sc_hd__buf_2
xhd5    vdd 0 0 vdd vdd high_d5    sky130_fd_sc_hd__buf_2
xhrange vdd 0 0 vdd vdd high_range sky130_fd_sc_hd__buf_2
xhsp1   0   0 0 vdd vdd high_sp1   sky130_fd_sc_hd__buf_2
xhsp2   vdd 0 0 vdd vdd high_sp2   sky130_fd_sc_hd__buf_2
xhsn1   vdd 0 0 vdd vdd high_sn1   sky130_fd_sc_hd__buf_2
xhsn2   0   0 0 vdd vdd high_sn2   sky130_fd_sc_hd__buf_2

xhigh vdd vddh 0 high_e1 high_e2 high_pd high_en high_d0 high_d1 high_d2 high_d3 high_d4 high_d5
+     high_range high_sp1 high_sp2 high_sn1 high_sn2 tame_pulse
rhigh high_e2 high_e1 1k

* ------------------------------------------------------------------------------
* Test signal at the booster's X inputs, XREF inputs at AC ground
* ------------------------------------------------------------------------------
vtest  test 0 dc 0 ac 1
clowx  test xlow.xb     1
clowr  0    xlow.xrefb  1
chighx test xhigh.xb    1
chighr 0    xhigh.xrefb 1

.control
* ------------------------------------------------------------------------------
* Closed-loop operating point, then open the loops for AC
* ------------------------------------------------------------------------------
op
let output_low_ua = 1e6 * (v(low_e2) - v(low_e1)) / 1k
let output_high_ua = 1e6 * (v(high_e2) - v(high_e1)) / 1k
echo "output_low_ua = $&output_low_ua"
echo "output_high_ua = $&output_high_ua"

alter r.xlow.rw_x ac = 1e13
alter r.xlow.rw_xref ac = 1e13
alter r.xhigh.rw_x ac = 1e13
alter r.xhigh.rw_xref ac = 1e13

ac dec 50 1k 10g

* ------------------------------------------------------------------------------
* Loop gain, margin and unity-gain frequency of each case
* ------------------------------------------------------------------------------
let gain_low = -(v(xlow.x) - v(xlow.xref)) / v(xlow.xb)
let gain_high = -(v(xhigh.x) - v(xhigh.xref)) / v(xhigh.xb)
let open_low = @r.xlow.rw_x[ac] * @r.xlow.rw_xref[ac]
let open_high = @r.xhigh.rw_x[ac] * @r.xhigh.rw_xref[ac]
let mag_low = abs(gain_low)
let mag_high = abs(gain_high)
let phase_low = 180 / pi * cph(gain_low)
let phase_high = 180 / pi * cph(gain_high)
let dc_gain_low_db = db(mag_low[0])
let dc_gain_high_db = db(mag_high[0])
meas ac ugf_low when mag_low=1 fall=last
meas ac ugf_high when mag_high=1 fall=last
meas ac phase_at_low find phase_low when mag_low=1 fall=last
meas ac phase_at_high find phase_high when mag_high=1 fall=last

* a loop with positive DC feedback or left closed gets a failing margin
let margin_low = 180 + phase_at_low
let margin_high = 180 + phase_at_high
if real(gain_low[0]) le 0
  let margin_low = -180
end
if real(gain_high[0]) le 0
  let margin_high = -180
end
if open_low lt 1e24
  let margin_low = -180
end
if open_high lt 1e24
  let margin_high = -180
end
let phase_margin_deg = margin_low
if margin_high lt phase_margin_deg
  let phase_margin_deg = margin_high
end
let phase_margin_low_deg = margin_low
let phase_margin_high_deg = margin_high
let ugf_low_mhz = ugf_low / 1e6
let ugf_high_mhz = ugf_high / 1e6

echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_low_deg = $&phase_margin_low_deg"
echo "phase_margin_high_deg = $&phase_margin_high_deg"
echo "ugf_low_mhz = $&ugf_low_mhz"
echo "ugf_high_mhz = $&ugf_high_mhz"
echo "dc_gain_low_db = $&dc_gain_low_db"
echo "dc_gain_high_db = $&dc_gain_high_db"
.endc
.end
