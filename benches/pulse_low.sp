tame-pulse pulse_low: one biphasic pulse, code 1 of the low range, fired after reset
* ------------------------------------------------------------------------------
* pulse_low.sp  Smallest pulse fired right after reset
* ------------------------------------------------------------------------------
* PD_REQ is low from the start, so the release of RST_N is the PD release and
* FIRE comes on the next clock edge.
.param code_bits=1 range_bit=0 width=100 gap=5
.param release=1n fire_on=2.1u fire_off=30u
.param sleep_at=1 fire2_on=1 fire2_off=2
.include benches/common/channel.spice

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.tran 10n 235u 0 20n

.control
run
wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.endc
.end
