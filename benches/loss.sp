tame-pulse loss: VDD loss threshold against the lowest VDD at which the shifters flip
* ------------------------------------------------------------------------------
* loss.sp  Loss detector threshold and shifter flip floor
* ------------------------------------------------------------------------------

* supplies
vdd      vdd      0 pwl(0 {vdd} 100u {vdd} 1.1m 0 1.2m 0 2.2m {vdd})
vddh     vddh     0 {vddh}
vdd_host vdd_host 0 {vdd}

* detector with the loads of the channel
xdrvbias vdd vddh 0 vddh gnh lost tp_drvbias
cw_lost  lost 0 60f
cg_lost  lost 0 10f

* second detector asleep, so its VDDH current is the detector's alone
vddh_sleep vddh_sleep 0 {vddh}
xsleep     vdd vddh_sleep 0 0 gnh_sleep lost_sleep tp_drvbias

* Both shifters flip every 2 us while VDD falls from 1.44 V to 0.36 V (300 to
* 900 us), the span that holds the flip floor; a floor outside it reads as the
* span's end nearer to the detector, which lowers the margin. Their forcing
* inputs are held low, so each shows where its own pull-downs stop winning.
vin    in_src 0 pulse(0 {vdd} 300u 2n 2n 2u 4u 150)
xbin   in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
xls_sp vdd vddh 0 in sp_h sp_hb 0 0 tp_lvlshift
xls_sn vdd vddh 0 in sn_h sn_hb 0 0 tp_lvlshift
xdr_sp vddh vddh 0 sp_hb gp tp_gatedrv slow=0
xdr_sn vddh gnh  0 sn_h  gn tp_gatedrv slow=1
cw_gp  gp 0 60f
cw_gn  gn 0 60f

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.tran 10n 2.2m 0 1u

.control
set filetype=ascii
run
let half = 0.5*vecmax(v(vddh))
let low  = 0.2*vecmax(v(vddh))

* detector, on the fall and on the return
meas tran lost_rise_vdd find v(vdd) when v(lost)=$&half rise=1
meas tran lost_fall_vdd find v(vdd) when v(lost)=$&half fall=1 td=1.2m

* last full flip of each pull-down on the fall
meas tran sp_out_t  when v(sp_h)=$&low  fall=last from=100u to=1.1m
meas tran sp_outb_t when v(sp_hb)=$&low fall=last from=100u to=1.1m
meas tran sn_out_t  when v(sn_h)=$&low  fall=last from=100u to=1.1m
meas tran sn_outb_t when v(sn_hb)=$&low fall=last from=100u to=1.1m
meas tran sp_out_vdd  find v(vdd) at=sp_out_t
meas tran sp_outb_vdd find v(vdd) at=sp_outb_t
meas tran sn_out_vdd  find v(vdd) at=sn_out_t
meas tran sn_outb_vdd find v(vdd) at=sn_outb_t

* idle current from VDDH with VDD present
meas tran detector_na avg i(vddh_sleep) from=50u to=90u

let detector_current_na = -detector_na*1e9
let sp_floor = (sp_out_vdd + sp_outb_vdd + abs(sp_out_vdd - sp_outb_vdd))/2
let sn_floor = (sn_out_vdd + sn_outb_vdd + abs(sn_out_vdd - sn_outb_vdd))/2
let flip_floor_v = (sp_floor + sn_floor + abs(sp_floor - sn_floor))/2
let loss_margin_v = lost_rise_vdd - flip_floor_v
let release_headroom_v = 1.62 - lost_fall_vdd
let hysteresis_v = lost_fall_vdd - lost_rise_vdd
print lost_rise_vdd lost_fall_vdd flip_floor_v loss_margin_v release_headroom_v hysteresis_v detector_current_na
.endc
.end
