tame-pulse wake: PD_REQ release to settled load current, both ranges at full scale
* ------------------------------------------------------------------------------
* wake.sp  Wake from power-down into 1 kOhm
* ------------------------------------------------------------------------------
* Two wakes in one run, because the Icarus co-simulation runs once a process:
* the high range first, then sleep, then the low range. FIRE is raised while
* the channel sleeps and held until BUSY, so each first phase starts as early
* as the sequencer allows.
.param code_bits=63 width=20 gap=1 clock_cycles=200 reset_at=1
.include benches/common/channel.spice

* high range: release at 10.2 us, sleep requested at 45 us
* low range: release at 100.2 us
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0 45u 0 45.002u {vdd} 100.2u {vdd} 100.202u 0)
vfire  fire_src  0 pwl(0 0 5u 0 5.002u {vdd} 30u {vdd} 30.002u 0 90u 0 90.002u {vdd} 120u {vdd} 120.002u 0)
vrange range_in  0 pwl(0 {vdd} 70u {vdd} 70.002u 0)

rload e1_load e2 1k

.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save i(vsense) v(pd_req) v(sn1) v(en)
.tran 10n 135u 0 20n

.control
run
wrdata wake.txt i(vsense) v(pd_req) v(sn1) v(en)
.endc
.end
