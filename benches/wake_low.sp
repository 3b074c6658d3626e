tame-pulse wake_low: PD_REQ release to settled load current, code 1 of the low range
* ------------------------------------------------------------------------------
* wake_low.sp  Wake from power-down at the smallest current
* ------------------------------------------------------------------------------
* The mirror gate charges from the DAC alone here, so this is the slowest wake.
* FIRE is raised while the channel sleeps and held until BUSY.
.param code_bits=1 width=20 gap=1 clock_cycles=50 reset_at=1
.include benches/common/channel.spice

* release at 10.2 us
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 5u 0 5.002u {vdd} 30u {vdd} 30.002u 0)
vrange range_in  0 0

rload e1_load e2 1k

.options reltol=1e-4 abstol=1e-14 vntol=1e-7
.save i(vsense) v(pd_req) v(sn1) v(en)
.tran 10n 42u 0 20n

.control
run
wrdata wake.txt i(vsense) v(pd_req) v(sn1) v(en)
.endc
.end
