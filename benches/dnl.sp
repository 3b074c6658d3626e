dnl: tp_dac high-range transfer, operating point at each of the 64 codes
* ------------------------------------------------------------------------------
* dnl.sp  High-range DAC transfer at DC, written for dnl.py
* ------------------------------------------------------------------------------

.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include spice/tp_lvlshift.spice
.include spice/tp_drvbias.spice

.options reltol=1e-4 abstol=1e-13 vntol=1e-7 noopiter

* The direct Newton solve from the initial guess fails at almost every code
* and costs 100 iterations before gmin stepping takes over, so noopiter goes
* to gmin stepping at once.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vvdd   VDD   0  {vdd}
vvddh  VDDH  0  {vddh}

vpd_in    PD_IN    0  0
ven_in    EN_IN    0  {vdd}
vrange_in RANGE_IN 0  {vdd}

* code bits, set by the control block
vd0_in  D0_IN  0  0
vd1_in  D1_IN  0  0
vd2_in  D2_IN  0  0
vd3_in  D3_IN  0  0
vd4_in  D4_IN  0  0
vd5_in  D5_IN  0  0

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

xref  VDD VDDH 0 PD IREF_SINK IREF_BOOST  tp_ref
xdac  VDD 0 PD IREF_DAC D0 D1 D2 D3 D4 D5 RANGE EN IDAC  tp_dac

vsense_iref  IREF_DAC    IREF_SINK  0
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
* Run: operating point at each code, write dnl.txt
* ------------------------------------------------------------------------------

.control
let high = @vvdd[dc]
let currents = vector(64)
let references = vector(64)

* Each code is a fresh operating point, so the reference must start at every
* one of them.
let code = 0
while code < 64
  let weight = 1
  foreach source vd0_in vd1_in vd2_in vd3_in vd4_in vd5_in
    let level = high * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter $source dc = $&level
    let weight = 2 * weight
  end
  op
  let currents[code] = i(vsense_idac)
  let references[code] = i(vsense_iref)
  destroy $curplot
  let code = code + 1
end

let reference_ua = vecmin(references) * 1e6
let full_scale_ua = currents[63] * 1e6
print reference_ua full_scale_ua

* A reference left in its zero-current state writes no dnl.txt, so dnl.py
* prints nothing and the run fails.
if reference_ua gt 5
  setplot new
  let code = vector(64)
  let current = const.currents
  setscale current code
  wrdata dnl.txt current
end
.endc

.end
