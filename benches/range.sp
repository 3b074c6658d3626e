range: tp_dac full scale at code 63 on both ranges, into the boosted mirror
* ------------------------------------------------------------------------------
* range.sp  Full scale of the high and low ranges and their ratio
* ------------------------------------------------------------------------------

.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include spice/tp_lvlshift.spice
.include spice/tp_drvbias.spice

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vvdd   VDD   0  {vdd}
vvddh  VDDH  0  {vddh}

* high range, then low range
vpd_in    PD_IN    0  0
ven_in    EN_IN    0  {vdd}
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
* Run and figures
* ------------------------------------------------------------------------------

.control
* The level start-up of tp_ref holds at DC, so the operating point is the
* started one. A zero state leaves no ratio and fails the full-scale rows.
op
let high = i(vsense_idac)
let out  = i(vsense_out)

alter vrange_in dc = 0
op
let high = op1.high
let low  = i(vsense_idac)
let high_ua = high * 1e6
let low_ua  = low * 1e6
let full_scale_ua = op1.out * 1e6
let ratio   = 1e9
if low > 0.1e-6
  let ratio = high / low
end
print high_ua low_ua ratio full_scale_ua
.endc

.end
