ref_start: tp_ref start-up from a VDD ramp, from PD release and after a VDD dip
* ------------------------------------------------------------------------------
* ref_start.sp  Reference start-up on supply ramp, PD release and dip
* ------------------------------------------------------------------------------

.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include spice/tp_lvlshift.spice
.include spice/tp_drvbias.spice

* Trapezoidal integration rings on the capacitive currents after the PD edge
* and fakes a 0.1% drift for tens of microseconds, so gear is used.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* VDD dips to 1.0 V for 10 us at 65 us, while awake
vvdd   VDD   0  pwl(0 0 2u {vdd} 65u {vdd} 65.5u 1.0 75.5u 1.0 76u {vdd})
vvddh  VDDH  0  {vddh}

* PD low through the ramp, asserted at 20 us, released at 40 us, and EN
* raised 10 us later as the sequencer does after its wake state
vpd_in    PD_IN    0  pwl(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
ven_in    EN_IN    0  pwl(0 0 50u 0 50.001u {vdd})
vrange_in RANGE_IN 0  {vdd}
vcode_in  CODE_IN  0  {vdd}

xbuf_pd    PD_IN    0 0 VDD VDD PD    sky130_fd_sc_hd__buf_2
xbuf_en    EN_IN    0 0 VDD VDD EN    sky130_fd_sc_hd__buf_2
xbuf_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_2
xbuf_d0    CODE_IN  0 0 VDD VDD D0    sky130_fd_sc_hd__buf_2
xbuf_d1    CODE_IN  0 0 VDD VDD D1    sky130_fd_sc_hd__buf_2
xbuf_d2    CODE_IN  0 0 VDD VDD D2    sky130_fd_sc_hd__buf_2
xbuf_d3    CODE_IN  0 0 VDD VDD D3    sky130_fd_sc_hd__buf_2
xbuf_d4    CODE_IN  0 0 VDD VDD D4    sky130_fd_sc_hd__buf_2
xbuf_d5    CODE_IN  0 0 VDD VDD D5    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Reference and its loads
* ------------------------------------------------------------------------------

xref  VDD VDDH 0 PD IREF_DAC IREF_BOOST  tp_ref

* DAC bias diode, code 63 of the high range
vsense_dac  BIAS  IREF_DAC  0
xdac  VDD 0 PD BIAS D0 D1 D2 D3 D4 D5 RANGE EN IDAC  tp_dac

* booster bias input
vsense_boost BOOST_DIODE IREF_BOOST 0

vsense_idac  IDAC        MIRROR_IN  0
xmirror VDD 0 EN MIRROR_IN VCI X XREF VG M                   tp_mirror
xboost  VDD VDDH 0 PD PDH EN BOOST_DIODE X XREF VG VCI        tp_boost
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
* Run and figures
* ------------------------------------------------------------------------------

.control
tran 5n 100u 0 50n

* Each settling figure is the first time point after the last one outside its
* band, so the 50 ns largest step can only lengthen it.

let iref  = i(vsense_dac)
let iboost = i(vsense_boost)
let idac  = i(vsense_idac)

* ramp: both sinks within 1% of their value at 18 us
meas tran iref_ramp   find iref   at=18u
meas tran iboost_ramp find iboost at=18u
let start_us = 1e9
if (iref_ramp > 1e-6) & (iboost_ramp > 0.2e-6)
  let bad = ((abs(iref / iref_ramp - 1) gt 0.01) or (abs(iboost / iboost_ramp - 1) gt 0.01)) and (time le 18u)
  let start_us = vecmin(time + (time le vecmax(time * bad))) * 1e6
end

* PD release at 40 us: both sinks within 0.1% of their value at 49.5 us
meas tran iref_final   find iref   at=49.5u
meas tran iboost_final find iboost at=49.5u
let pd_start_us = 1e9
if (iref_final > 1e-6) & (iboost_final > 0.2e-6)
  let bad = ((abs(iref / iref_final - 1) gt 0.001) or (abs(iboost / iboost_final - 1) gt 0.001)) and (time ge 40u) and (time le 49.5u)
  let pd_start_us = (vecmin(time + (time le vecmax(time * bad))) - 40u) * 1e6
end

* DAC bias line within 0.2 mV, 0.1% of the unit current at gm/ID 7
meas tran bias_final find v(BIAS) at=49.5u
let bias_start_us = 1e9
if bias_final < 1.5
  let bad = (abs(v(BIAS) - bias_final) gt 0.2m) and (time ge 40u) and (time le 49.5u)
  let bias_start_us = (vecmin(time + (time le vecmax(time * bad))) - 40u) * 1e6
end

* EN rise at 50 us: the DAC output within 0.1% of its value at 59.5 us
meas tran idac_final find idac at=59.5u
let en_settle_ns = 1e9
if idac_final > 10e-6
  let bad = (abs(idac / idac_final - 1) gt 0.001) and (time ge 50u) and (time le 59.5u)
  let en_settle_ns = (vecmin(time + (time le vecmax(time * bad))) - 50u) * 1e9
end

* VDD back at 76 us: sinks and DAC output within 1% of their values before the
* dip. The figure stands only if the DAC output fell below half during the dip.
meas tran idac_dip     find idac   at=75u
meas tran iref_after   find iref   at=99.5u
meas tran iboost_after find iboost at=99.5u
meas tran idac_after   find idac   at=99.5u
let dip_recovery_us = 1e9
if (iref_final > 1e-6) & (iboost_final > 0.2e-6) & (idac_final > 10e-6) & (idac_dip < 0.5 * idac_final)
  let bad = ((abs(iref / iref_final - 1) gt 0.01) or (abs(iboost / iboost_final - 1) gt 0.01) or (abs(idac / idac_final - 1) gt 0.01)) and (time ge 76u)
  let dip_recovery_us = (vecmin(time + (time le vecmax(time * bad))) - 76u) * 1e6
end

let iref_dac_ua   = iref_final * 1e6
let iref_boost_ua = iboost_final * 1e6
let dac_full_scale_ua = idac_final * 1e6
let dac_after_dip_ua  = idac_after * 1e6
let dac_during_dip_ua = idac_dip * 1e6
print start_us pd_start_us bias_start_us en_settle_ns dip_recovery_us iref_dac_ua iref_boost_ua dac_full_scale_ua dac_during_dip_ua dac_after_dip_ua
.endc

.end
