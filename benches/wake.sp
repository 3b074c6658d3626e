tame-pulse wake: PD_REQ release to settled load current, both ranges at full scale
* ------------------------------------------------------------------------------
* wake.sp  Wake from power-down into 1 kOhm
* ------------------------------------------------------------------------------
* FIRE is raised while the channel sleeps and held until BUSY, so the first
* phase starts as early as the sequencer allows.
.param code_bits=63 range_bit=1 width=20 gap=1
.param release=10.2u fire_on=5u fire_off=30u
.param sleep_at=1 fire2_on=1 fire2_off=2
.include benches/common/channel.spice

rload e1_load e2 1k

.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.save i(vsense) v(pd_req) v(sn1) v(en)
.tran 10n 45u 0 20n

.control
run
wrdata wake_high.txt i(vsense) v(pd_req) v(sn1) v(en)
alter vrange dc=0
run
wrdata wake_low.txt i(vsense) v(pd_req) v(sn1) v(en)
.endc
.end
