tame-pulse reset: reset while asleep, then the smallest pulse
* ------------------------------------------------------------------------------
* reset.sp  One-cycle reset in sleep, then FIRE
* ------------------------------------------------------------------------------
* The channel starts asleep with the reference off. PD_REQ falls at 10.2 us,
* RST_N is pulsed low for one cycle before the synchroniser has passed it, and
* FIRE follows. The first phase must still see a settled current.
.param code_bits=1 width=100 gap=5 clock_cycles=300 reset_at=10.6u
.include benches/common/channel.spice

vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 11.9u 0 11.902u {vdd} 30u {vdd} 30.002u 0)
vrange range_in  0 0

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-3 abstol=1e-14 vntol=1e-6
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.tran 10n 245u 0 200n

.control
run
wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.endc
.end
