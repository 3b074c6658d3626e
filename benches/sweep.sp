tame-pulse sweep: one pulse at a chosen code, range, width and gap
* ------------------------------------------------------------------------------
* sweep.sp  Pulse bench with its settings as parameters
* ------------------------------------------------------------------------------
.param code_bits=63 range_bit=1 width=100 gap=5 clock_cycles=600 reset_at=1
.include benches/common/channel.spice

vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd} 30u {vdd} 30.002u 0)
vrange range_in  0 {vdd * range_bit}

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-3 abstol=1e-14 vntol=1e-6
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.tran 10n {40u + 2 * width * 1u + gap * 1u} 0 200n

.control
run
wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.endc
.end
