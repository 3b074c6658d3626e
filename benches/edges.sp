edges: tp_ref and tp_dac through logic and power-down edges, every node kept
* ------------------------------------------------------------------------------
* edges.sp  Thin-oxide stress of the reference and DAC on edges
* ------------------------------------------------------------------------------

.include spice/tp_ref.spice
.include spice/tp_dac.spice
.include spice/tp_mirror.spice
.include spice/tp_boost.spice
.include spice/tp_lvlshift.spice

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
xls_pd  VDD VDDH 0 PD PDH PDH_B                              tp_lvlshift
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
* Run: every point to edges.raw for stress.py
* ------------------------------------------------------------------------------

.control
set filetype=ascii
tran 2n 50u
meas tran idac_on find i(vsense_idac) at=13.5u
let idac_on_ua = idac_on * 1e6
print idac_on_ua
listing e > listing.txt
write edges.raw
.endc

.end
