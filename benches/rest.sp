tame-pulse rest: back-to-back pulses with FIRE held high
* ------------------------------------------------------------------------------
* rest.sp  Short between back-to-back pulses
* ------------------------------------------------------------------------------
* FIRE stays high, so the second pulse starts as soon as the sequencer allows.
* The run ends once its first phase has begun.
.param code_bits=63 width=100 gap=5 clock_cycles=300 reset_at=1
.include benches/common/channel.spice

vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd})
vrange range_in  0 {vdd}

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save v(sn1) v(sn2) v(dl) v(e2)
.tran 10n 270u 0 200n

.control
run
wrdata rest.txt v(sn1) v(sn2) v(dl)-v(e2)
.endc
.end
