tame-pulse idle: enabled and waiting for FIRE, sequencer as kit cells
* ------------------------------------------------------------------------------
* idle.sp  Enabled idle current from both supplies
* ------------------------------------------------------------------------------
.param release=4.2u vdd_off=1
.include benches/common/channel_cells.spice

.options reltol=1e-3
.save i(vdd) i(vddh) v(pd)
.tran 5n 25u 0 50n

.control
run
meas tran pd_level  avg v(pd)    from=15u to=25u
meas tran vdd_avg   avg i(vdd)   from=15u to=25u
meas tran vddh_avg  avg i(vddh)  from=15u to=25u
let awake = pd_level lt 0.1
let supply_ua = awake ? -(vdd_avg + vddh_avg) * 1e6 : 1e9
let vdd_ua = -vdd_avg * 1e6
let vddh_ua = -vddh_avg * 1e6
print supply_ua vdd_ua vddh_ua
.endc
.end
