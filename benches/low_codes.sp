tame-pulse low_codes: full scale and one small code of the low range, 10 us phases
* ------------------------------------------------------------------------------
* low_codes.sp  Charge of short phases at the smallest codes
* ------------------------------------------------------------------------------
* The first pulse at code 63 gives the full scale of the run, and the second,
* at code_next, is judged against code_next times a 63rd of it.
.param code_bits=63 width=10 gap=1 clock_cycles=125 reset_at=1
.include benches/common/channel.spice
.param code_next=1 code_next_at=55u

* PD_REQ falls at 10.2 us; the second FIRE comes after the 32-cycle rest
vpdreq pdreq_src 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
vfire  fire_src  0 pwl(0 0 10.4u 0 10.402u {vdd} 30u {vdd} 30.002u 0
+                      84.4u 0 84.402u {vdd} 100u {vdd} 100.002u 0)
vrange range_in  0 0

* electrode
rs  e1_load dl 1k
cdl dl      e2 100n
rf  dl      e2 1meg

.options reltol=1e-3 abstol=1e-14 vntol=1e-6
.save i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.tran 10n 118u 0 50n

.control
run
wrdata low_codes.txt i(vsense) v(sp1) v(sp2) v(sn1) v(sn2) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
