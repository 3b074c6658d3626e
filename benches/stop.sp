tame-pulse stop: PD_REQ during the first phase and FIRE in the gap
* ------------------------------------------------------------------------------
* stop.sp  Power-down and fire requests during a pulse
* ------------------------------------------------------------------------------
* PD_REQ rises halfway through PHASE1 and a second FIRE comes in the gap. The
* pulse must finish both phases, then sleep with the electrode shorted.
.param code_bits=63 range_bit=1 width=100 gap=5
.param release=10.2u fire_on=10.4u fire_off=30u
.param sleep_at=60u fire2_on=121u fire2_off=123u
.include benches/common/channel.spice

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.save i(vsense) v(sn1) v(sn2) v(pd) v(dl) v(e1) v(e2) v(vddh)
.tran 10n 1.3m 0 50n

.control
run
wrdata stop.txt i(vsense) v(sn1) v(sn2) v(pd) v(dl)-v(e2) v(e1)-v(vddh) v(e2)-v(vddh)
.endc
.end
