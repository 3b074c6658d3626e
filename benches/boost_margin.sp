tame-pulse boost_margin: booster loop with the mirror as its load, code 1 low and code 63 high
* ------------------------------------------------------------------------------
* boost_margin.sp  Loop gain and phase margin of tp_boost on its own
* ------------------------------------------------------------------------------
* The booster's inputs reach the mirror through short metal resistors that
* carry no DC. Only their AC value is raised, so the loop opens at the
* closed-loop operating point. The test signal drives the booster's X input,
* its XREF input is held at AC ground, and the return is X - XREF.
.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_boost.spice
.include spice/tp_mirror.spice

* supplies
vdd   vdd   0 {vdd}
vddh  vddh  0 {vddh}
vload load  0 {vddh}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
xbpd  0   0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbpdh 0   0 0 vdd vdd pdh sky130_fd_sc_hd__buf_2
xben  vdd 0 0 vdd vdd en  sky130_fd_sc_hd__buf_2
xbhi  vdd 0 0 vdd vdd hi  sky130_fd_sc_hd__buf_2
xblo  0   0 0 vdd vdd lo  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Code 1 of the low range
* ------------------------------------------------------------------------------
xlref    vdd vddh 0 pd low_iref_dac low_iref_boost                      tp_ref
xldac    vdd 0 pd low_iref_dac hi lo lo lo lo lo lo en low_idac         tp_dac
xlboost  vdd vddh 0 pd pdh en low_iref_boost low_xb low_xrefb low_vg low_vci tp_boost
xlmirror vdd 0 en low_idac low_vci low_x low_xref low_vg low_m          tp_mirror
rlx      low_x    low_xb    sky130_fd_pr__res_generic_m1 w=0.5 l=5
rlxref   low_xref low_xrefb sky130_fd_pr__res_generic_m1 w=0.5 l=5
xlload   load low_m 0  sky130_fd_pr__res_high_po  w=5.73 l=44

* ------------------------------------------------------------------------------
* Code 63 of the high range
* ------------------------------------------------------------------------------
xhref    vdd vddh 0 pd high_iref_dac high_iref_boost                    tp_ref
xhdac    vdd 0 pd high_iref_dac hi hi hi hi hi hi hi en high_idac       tp_dac
xhboost  vdd vddh 0 pd pdh en high_iref_boost high_xb high_xrefb high_vg high_vci tp_boost
xhmirror vdd 0 en high_idac high_vci high_x high_xref high_vg high_m    tp_mirror
rhx      high_x    high_xb    sky130_fd_pr__res_generic_m1 w=0.5 l=5
rhxref   high_xref high_xrefb sky130_fd_pr__res_generic_m1 w=0.5 l=5
xhload   load high_m 0  sky130_fd_pr__res_high_po  w=5.73 l=44

* wiring between blocks
cw_low_iref_dac    low_iref_dac    0 20f
cw_low_iref_boost  low_iref_boost  0 20f
cw_low_idac        low_idac        0 10f
cw_low_m           low_m           0 20f
cw_high_iref_dac   high_iref_dac   0 20f
cw_high_iref_boost high_iref_boost 0 20f
cw_high_idac       high_idac       0 10f
cw_high_m          high_m          0 20f

* ------------------------------------------------------------------------------
* Test signal at the X inputs, XREF inputs at AC ground
* ------------------------------------------------------------------------------
vtest  test 0 dc 0 ac 1
clowx  test low_xb     1
clowr  0    low_xrefb  1
chighx test high_xb    1
chighr 0    high_xrefb 1

.control
op
let m_low_v = v(low_m)
let m_high_v = v(high_m)
echo "m_low_v = $&m_low_v"
echo "m_high_v = $&m_high_v"

alter rlx ac = 1e13
alter rlxref ac = 1e13
alter rhx ac = 1e13
alter rhxref ac = 1e13
ac dec 50 1k 10g

* ------------------------------------------------------------------------------
* Loop gain, margin and unity-gain frequency of each case
* ------------------------------------------------------------------------------
let gain_low = -(v(low_x) - v(low_xref)) / v(low_xb)
let gain_high = -(v(high_x) - v(high_xref)) / v(high_xb)
let open_low = @rlx[ac] * @rlxref[ac]
let open_high = @rhx[ac] * @rhxref[ac]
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
