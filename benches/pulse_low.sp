tame-pulse pulse_low: one biphasic pulse, code 1 of the low range, fired after reset
* ------------------------------------------------------------------------------
* pulse_low.sp  Smallest pulse fired right after reset
* ------------------------------------------------------------------------------
* PD_REQ is low from the start, so the release of RST_N is the PD release and
* FIRE comes on the next clock edge.
.param code_bits=1 width=100 gap=5 clock_cycles=300 reset_at=1
.include benches/common/channel.spice
.param layer_capacitance=100n

* RST_N rises at 2 us, FIRE follows and is held until BUSY
vpdreq pdreq_src 0 0
vfire  fire_src  0 pwl(0 0 2.1u 0 2.102u {vdd} 30u {vdd} 30.002u 0)
vrange range_in  0 0

* electrode
rs  e1_load dl 1k
cdl dl      e2 {layer_capacitance}
rf  dl      e2 1meg

.options reltol=1e-3 abstol=1e-14 vntol=1e-6
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en) v(e1) v(e2) v(vddh) v(xchannel.m) v(xchannel.x)
.param tmax=200n
.tran 10n 235u 0 {tmax}

.control
run
wrdata stack.txt v(e1) v(e2) v(vddh) v(xchannel.m) v(xchannel.x) v(sn1) v(sn2) v(en)
wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.endc
.end
