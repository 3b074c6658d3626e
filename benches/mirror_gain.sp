tame-pulse mirror_gain: output over input current of the mirror at full scale
* ------------------------------------------------------------------------------
* mirror_gain.sp  Gain error of tp_mirror with its booster, full scale
* ------------------------------------------------------------------------------
* The input comes from a poly resistor on a supply of its own and the output
* returns through a poly resistor to another, so both currents are read at
* those supplies and nothing ideal sits between the blocks.
.include spice/tp_ref.spice
.include spice/tp_boost.spice
.include spice/tp_mirror.spice

* supplies
vdd   vdd   0 {vdd}
vddh  vddh  0 {vddh}
vfeed feed  0 {vdd}
vload load  0 {vddh}

* ------------------------------------------------------------------------------
* Controls through kit buffers: awake, enabled
* ------------------------------------------------------------------------------
xbpd  0   0 0 vdd vdd pd  sky130_fd_sc_hd__buf_2
xbpdh 0   0 0 vdd vdd pdh sky130_fd_sc_hd__buf_2
xben  vdd 0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Reference for the booster, its DAC side loaded by the DAC's input diode
* ------------------------------------------------------------------------------
xref    vdd vddh 0 pd iref_dac iref_boost  tp_ref
xdacin  iref_dac iref_dac vdd vdd  sky130_fd_pr__pfet_01v8  w=16.8 l=3.6  ad=4.872 as=4.872 pd=34.18 ps=34.18

* ------------------------------------------------------------------------------
* Block under test: about 100 uA in, 1 mA out at M
* ------------------------------------------------------------------------------
xfeed   feed idac 0  sky130_fd_pr__res_high_po  w=1.41 l=37
xboost  vdd vddh 0 pd pdh en iref_boost x xref vg vci  tp_boost
xmirror vdd 0 en idac vci x xref vg m               tp_mirror
xload   load m 0     sky130_fd_pr__res_high_po  w=5.73 l=44

* wiring between blocks
cw_iref_boost iref_boost 0 20f
cw_idac       idac       0 10f
cw_m          m          0 20f

.control
op
let input_ua = -1e6 * i(vfeed)
let output_ua = -1e6 * i(vload)
let gain = output_ua / input_ua
let gain_error_pct = 100 * abs(gain / 10 - 1)
if input_ua lt 50
  let gain_error_pct = 100
end
let x_mv = 1e3 * v(x)
let xref_mv = 1e3 * v(xref)
let m_v = v(m)
echo "gain_error_pct = $&gain_error_pct"
echo "gain = $&gain"
echo "input_ua = $&input_ua"
echo "output_ua = $&output_ua"
echo "x_mv = $&x_mv"
echo "xref_mv = $&xref_mv"
echo "m_v = $&m_v"
.endc
.end
