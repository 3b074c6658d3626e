tame-pulse sleep: power-down with the clock running, sequencer as kit cells
* ------------------------------------------------------------------------------
* sleep.sp  Power-down current and thin-oxide stress
* ------------------------------------------------------------------------------
* The second run removes VDD with VDDH present. Both runs end with the device
* voltages of every MOS written for stress.py.
.param release=1
.include benches/common/channel_cells.spice

.options reltol=1e-4
.save i(vdd) i(vddh) v(pd)
.tran 5n 30u 0 20n

.control
set width=300
run
meas tran pd_level  avg v(pd)    from=20u to=30u
meas tran vdd_avg   avg i(vdd)   from=20u to=30u
meas tran vddh_avg  avg i(vddh)  from=20u to=30u
let asleep = pd_level > 1.2
let supply_ua = asleep ? -(vdd_avg + vddh_avg) * 1e6 : 1e9
let vdd_ua = -vdd_avg * 1e6
let vddh_ua = -vddh_avg * 1e6
print supply_ua vdd_ua vddh_ua
show m : vgs vds vbs > show_sleep.txt

alter vdd dc=0
alter vdd_tb dc=0
run
show m : vgs vds vbs > show_vdd_off.txt
.endc
.end
