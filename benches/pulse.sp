tame-pulse pulse: one biphasic pulse, code 63 of the high range, into the electrode
* ------------------------------------------------------------------------------
* pulse.sp  One balanced pulse fired right after wake
* ------------------------------------------------------------------------------
.param code_bits=63 width=100 gap=5 clock_cycles=300 reset_at=1
.include benches/common/channel.spice
.param layer_capacitance=100n

* PD_REQ falls at 10.2 us, FIRE follows and is held until BUSY
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd} 30u {vdd} 30.002u 0)
vrange range_in  0 {vdd}

* electrode
rs  e1_load dl 1k
cdl dl      e2 {layer_capacitance}
rf  dl      e2 1meg

.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en) v(xchannel.gn1) v(xchannel.gn2) v(e1) v(e2) v(vddh) v(xchannel.m) v(xchannel.x)
.param tmax=200n
.tran 10n 235u 0 {tmax}

.control
run
wrdata stack.txt v(e1) v(e2) v(vddh) v(xchannel.m) v(xchannel.x) v(sn1) v(sn2) v(en)
wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
wrdata gates.txt v(sn1) v(sn2) v(xchannel.gn1) v(xchannel.gn2)
.endc
.end
