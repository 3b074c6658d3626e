edges: tp_ref and tp_dac through logic and power-down edges, every node kept
* ------------------------------------------------------------------------------
* edges.sp  Thin-oxide stress of the reference and DAC on edges
* ------------------------------------------------------------------------------

.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include spice/tp_lvlshift.spice
.include spice/tp_drvbias.spice

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vvdd   VDD   0  pwl(0 0 2u {vdd})
vvddh  VDDH  0  {vddh}

* In the order of the sequencer: EN at 10 us, every code bit and RANGE
* toggled, EN dropped and raised, PD asserted with EN low and released
vpd_in    PD_IN    0  pwl(0 0 26u 0 26.001u {vdd} 36u {vdd} 36.001u 0)
ven_in    EN_IN    0  pwl(0 0 10u 0 10.001u {vdd} 22u {vdd} 22.001u 0 24u 0 24.001u {vdd} 25u {vdd} 25.001u 0 44u 0 44.001u {vdd})
vcode_in  CODE_IN  0  pwl(0 {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
vrange_in RANGE_IN 0  pwl(0 {vdd} 18u {vdd} 18.001u 0 20u 0 20.001u {vdd})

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

vsense_idac IDAC MIRROR_IN 0
xmirror VDD 0 EN MIRROR_IN VCI X XREF VG M                   tp_mirror
xboost  VDD VDDH 0 PD PDH EN IREF_BOOST X XREF VG VCI        tp_boost
xls_pd  VDD VDDH 0 PD PDH PDH_B 0 LOST                      tp_lvlshift
xdrvbias VDD VDDH 0 PDH_B GNH LOST                         tp_drvbias
xrload  VDDH M 0  sky130_fd_pr__res_high_po w=2 l=12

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
* Saved nodes: every terminal of a 1.8 V device in xref and xdac
* ------------------------------------------------------------------------------

.save v(vdd) v(pd) v(en) v(range) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(idac) v(iref_dac) i(vsense_idac)
.save v(xref.pgate) v(xref.ngate) v(xref.degen) v(xref.sink) v(xref.casc) v(xref.bgate)
.save v(xref.det) v(xref.su) v(xref.pd_n)
.save v(xdac.pd_n) v(xdac.en_n) v(xdac.enable) v(xdac.enable_m) v(xdac.low) v(xdac.low_m)
.save v(xdac.sel_n0) v(xdac.sel_n1) v(xdac.sel_n2) v(xdac.sel_n3) v(xdac.sel_n4) v(xdac.sel_n5)
.save v(xdac.sel_m0) v(xdac.sel_m1) v(xdac.sel_m2) v(xdac.sel_m3) v(xdac.sel_m4) v(xdac.sel_m5)
.save v(xdac.u0) v(xdac.u1) v(xdac.u2) v(xdac.u3) v(xdac.u4) v(xdac.u5) v(xdac.up)
.save v(xdac.base0) v(xdac.base1) v(xdac.base2) v(xdac.base3) v(xdac.base4) v(xdac.base5) v(xdac.base6)
.save v(xdac.low0) v(xdac.low1) v(xdac.low2) v(xdac.low3) v(xdac.low4) v(xdac.low5) v(xdac.low6)
.save v(xdac.low7) v(xdac.low8) v(xdac.low9) v(xdac.low10) v(xdac.low11) v(xdac.low12) v(xdac.low13)
.save v(xdac.low14) v(xdac.low15) v(xdac.low16) v(xdac.low17) v(xdac.low18) v(xdac.low19) v(xdac.low20)
.save v(xdac.low21) v(xdac.low22) v(xdac.low23) v(xdac.low24) v(xdac.low25) v(xdac.low26) v(xdac.low27)
.save v(xdac.low28) v(xdac.low29) v(xdac.low30) v(xdac.low31) v(xdac.low32) v(xdac.low33) v(xdac.low34)
.save v(xdac.low35) v(xdac.low36) v(xdac.low37) v(xdac.low38) v(xdac.low39) v(xdac.low40) v(xdac.low41)
.save v(xdac.low42) v(xdac.low43) v(xdac.low44) v(xdac.low45) v(xdac.low46) v(xdac.low47) v(xdac.low48)
.save v(xdac.low49) v(xdac.low50) v(xdac.low51) v(xdac.low52) v(xdac.low53) v(xdac.low54) v(xdac.low55)
.save v(xdac.low56) v(xdac.low57) v(xdac.low58) v(xdac.low59) v(xdac.low60) v(xdac.low61) v(xdac.low62)

* ------------------------------------------------------------------------------
* Run: every point to edges.raw for stress.py
* ------------------------------------------------------------------------------

.control
set filetype=ascii
tran 2n 50u 0 50n
write edges.raw
listing e > listing.txt

* the DAC ran at full scale before the edges
meas tran idac_on find i(vsense_idac) at=13.5u
let idac_on_ua = idac_on * 1e6
print idac_on_ua
.endc

.end
