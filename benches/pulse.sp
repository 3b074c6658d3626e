tame-pulse pulse: one biphasic pulse, code 63 of the high range, into the electrode
* ------------------------------------------------------------------------------
* pulse.sp  One balanced pulse fired right after wake
* ------------------------------------------------------------------------------
.param code_bits=63 range_bit=1 width=100 gap=5
.param release=10.2u fire_on=10.4u fire_off=30u
.param sleep_at=1 fire2_on=1 fire2_off=2
.include benches/common/channel.spice

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.tran 10n 235u 0 20n

.control
run
wrdata pulse.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en)
.endc
.end
