dnl: tp_dac high-range transfer, 64 codes held for 1 us each
* ------------------------------------------------------------------------------
* dnl.sp  High-range DAC transfer at DC, written for dnl.py
* ------------------------------------------------------------------------------

.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include spice/tp_lvlshift.spice
.include spice/tp_drvbias.spice

.options reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vvdd   VDD   0  pwl(0 0 2u {vdd})
vvddh  VDDH  0  {vddh}

vpd_in    PD_IN    0  0
ven_in    EN_IN    0  {vdd}
vrange_in RANGE_IN 0  {vdd}

* binary count from 10 us, one code every 1 us
vd0_in  D0_IN  0  pulse(0 {vdd} 11u 1n 1n 0.999u  2u)
vd1_in  D1_IN  0  pulse(0 {vdd} 12u 1n 1n 1.999u  4u)
vd2_in  D2_IN  0  pulse(0 {vdd} 14u 1n 1n 3.999u  8u)
vd3_in  D3_IN  0  pulse(0 {vdd} 18u 1n 1n 7.999u  16u)
vd4_in  D4_IN  0  pulse(0 {vdd} 26u 1n 1n 15.999u 32u)
vd5_in  D5_IN  0  pulse(0 {vdd} 42u 1n 1n 31.999u 64u)

xbuf_pd    PD_IN    0 0 VDD VDD PD    sky130_fd_sc_hd__buf_2
xbuf_en    EN_IN    0 0 VDD VDD EN    sky130_fd_sc_hd__buf_2
xbuf_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_2
xbuf_d0    D0_IN    0 0 VDD VDD D0    sky130_fd_sc_hd__buf_2
xbuf_d1    D1_IN    0 0 VDD VDD D1    sky130_fd_sc_hd__buf_2
xbuf_d2    D2_IN    0 0 VDD VDD D2    sky130_fd_sc_hd__buf_2
xbuf_d3    D3_IN    0 0 VDD VDD D3    sky130_fd_sc_hd__buf_2
xbuf_d4    D4_IN    0 0 VDD VDD D4    sky130_fd_sc_hd__buf_2
xbuf_d5    D5_IN    0 0 VDD VDD D5    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Reference, DAC and their loads as in the channel
* ------------------------------------------------------------------------------

xref  VDD VDDH 0 PD IREF_DAC IREF_BOOST  tp_ref
xdac  VDD 0 PD IREF_DAC D0 D1 D2 D3 D4 D5 RANGE EN IDAC  tp_dac

vsense_idac  IDAC        MIRROR_IN  0
vsense_boost BOOST_BIAS  IREF_BOOST 0
xmirror VDD 0 EN MIRROR_IN VCI X XREF VG M                   tp_mirror
xboost  VDD VDDH 0 PD PDH EN BOOST_BIAS X XREF VG VCI        tp_boost
xls_pd  VDD VDDH 0 PD PDH PDH_B 0 LOST                      tp_lvlshift
xdrvbias VDD VDDH 0 PDH_B GNH LOST                         tp_drvbias

* output into 2 kOhm from VDDH, M near 2.5 V at full scale as in a phase
vsense_out LOAD M 0
xrload     VDDH LOAD 0  sky130_fd_pr__res_high_po w=2 l=12

* wire loads as in the top level
cw_iref_dac   IREF_DAC   0  20f
cw_iref_boost IREF_BOOST 0  30f
cw_idac       IDAC       0  40f
cw_vci        VCI        0  20f
cw_x          X          0  30f
cw_xref       XREF       0  20f
cw_vg         VG         0  30f
cw_m          M          0  150f
cw_pdh        PDH        0  30f

* ------------------------------------------------------------------------------
* Run: sample each code 50 ns before the next one, write dnl.txt
* ------------------------------------------------------------------------------

.control
tran 50n 74u

let currents = vector(64)
let code = 0
while code < 64
  let sample_time = 10u + (code + 1) * 1u - 0.05u
  meas tran sample find i(vsense_idac) at=$&sample_time
  let currents[code] = sample
  let code = code + 1
end

let full_scale_ua = currents[63] * 1e6
print full_scale_ua

setplot new
let code = vector(64)
let current = tran1.currents
setscale current code
wrdata dnl.txt current
.endc

.end
