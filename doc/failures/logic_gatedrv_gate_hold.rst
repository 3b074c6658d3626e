Off bottom-switch gate lifted by drain coupling
===============================================

The long-channel output stage of the slow tp_gatedrv is also the only device
that holds an off bottom-switch gate at VSS, through roughly 100 kOhm. A
scratch check at tt, 27 C stepped 100 fF of drain coupling from 0 to 5 V in
5 ns, as a top-switch edge does to the drain of the off bottom switch. The
gate rose by 0.84 V, about the threshold of nfet_g5v0d10v5, against 0.09 V
for the fast driver.

A hold clamp was added. A NOR of IN and OUT, with a weak stacked pull-up so
that it trips only once OUT is below about 1 V, turns on a 2/0.5 NMOS from
OUT to VSS. The same step now lifts the gate by 0.09 V. The clamp shortened
the fall edge to 111 ns at typical, so the slow NMOS was lengthened from 12.5
to 16 um. The drivers bench then gave 158 to 169 ns at typical and 244 to
250 ns at ss, 4.5 V, 85 C.
