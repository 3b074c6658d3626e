tame-pulse sleep: power-down current and VDD removal, sequencer as kit cells
* ------------------------------------------------------------------------------
* sleep.sp  Power-down current and thin-oxide stress
* ------------------------------------------------------------------------------
* The supply charge of five whole clock cycles (5 to 10 us) is integrated by
* bench-side meters. VDD then ramps down while VDDH stays, and every node is
* stored from just before the ramp, so stress.py judges power-down, the ramp
* and VDD absent in one run.
.param release=1 vdd_off=10u
.include benches/common/channel_cells.spice

* supply charge meters
bq_vdd  0 q_vdd  i = time > 5u ? -i(vdd)  : 0
bq_vddh 0 q_vddh i = time > 5u ? -i(vddh) : 0
cq_vdd  q_vdd  0 1
cq_vddh q_vddh 0 1

* Keep the meter nodes defined at DC, so the operating point converges at once.
rq_vdd  q_vdd  0 1e12
rq_vddh q_vddh 0 1e12

.options reltol=1e-3
.tran 5n 13u 9.95u 50n

.control
set filetype=ascii
run
meas tran pd_level find v(pd)     at=10u
meas tran vdd_q    find v(q_vdd)  at=10u
meas tran vddh_q   find v(q_vddh) at=10u
let vdd_ua = vdd_q / 5u * 1e6
let vddh_ua = vddh_q / 5u * 1e6
let asleep = pd_level gt 1.2
let supply_ua = asleep ? vdd_ua + vddh_ua : 1e9
print supply_ua vdd_ua vddh_ua
listing e > listing.txt
write sleep.raw
.endc
.end
