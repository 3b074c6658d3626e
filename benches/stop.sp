tame-pulse stop: PD_REQ during the first phase and FIRE in the gap
* ------------------------------------------------------------------------------
* stop.sp  Power-down and fire requests during a pulse
* ------------------------------------------------------------------------------
* PD_REQ rises halfway through PHASE1 and a second FIRE comes in the gap. The
* pulse must finish both phases, then sleep with the electrode shorted. The
* clock stops 300 us after start, once the channel sleeps, to keep the 1 ms
* decay cheap; nothing after that depends on it.
.param code_bits=63 width=100 gap=5 clock_cycles=300 reset_at=1
.include benches/common/channel.spice

* PD_REQ falls at 10.2 us and rises again at 60 us; FIRE again at 121 us
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0 60u 0 60.002u {vdd})
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd} 30u {vdd} 30.002u 0
+                      121u 0 121.002u {vdd} 123u {vdd} 123.002u 0)
vrange range_in  0 {vdd}

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

* unbalanced charge
* 50 nC moved onto the double layer in the gap, while E1 floats, leaves
* 0.5 V after the pulse. Only the short in sleep can bring it under 50 mV.
iunbal e2 dl pwl(0 0 120u 0 120.1u 10m 124.9u 10m 125u 0)

.options reltol=1e-3 abstol=1e-12 vntol=1e-6
.save i(vsense) v(sn1) v(sn2) v(pd) v(dl) v(e1) v(e2) v(vddh)
.tran 10n 1.3m 0 200n

.control
run
wrdata stop.txt i(vsense) v(sn1) v(sn2) v(pd) v(dl)-v(e2) v(e1)-v(vddh) v(e2)-v(vddh)
.endc
.end
