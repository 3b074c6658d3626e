Bottom-switch gate edges too fast into the real switch
======================================================

The slow tp_gatedrv stage (NMOS 0.42/16, PMOS 0.42/4.5) was sized on the
drivers bench against an ideal 0.56 pF load. In the channel each bottom gate
carries only the switch and about 60 fF of wire, and GN1 and GN2 swung in 28
to 30 ns. The drivers bench now loads every driver with tp_bridge, its wire
loads and an electrode.

Against the real load, and with the stage now running from GNH, the first
resize lengthened the NMOS to 40 um. The kit has no model bin for a 0.42 um
wide nfet_g5v0d10v5 longer than 20 um at the ff corner, so ngspice stopped
with "could not find a valid modelname" at fast_hot. At 0.42/20 the fall took
38 ns at typical. Three always-on devices in series (gate on VDDH) now make
the pull-down 80 um long. In the fast stage the same three devices are 40/0.5
and leave the top edges at 0.8 ns with under 0.03 ns of rise-fall mismatch.
The PMOS is 0.42/15, so the rise at fast_hot, 0 C and VDDH 5.5 V, the fastest
case, stays above 100 ns (it was 100.6 ns in the pulse bench with 0.42/13).
The drivers bench gives 160 to 180 ns at typical, 142 to 206 ns at fast_hot
and 161 to 226 ns at slow_cold.

The first edge measurement on the new load took 90% of the highest gate
voltage of the run as its threshold, and a coupling dip at the top-switch
swap crossed it before the real fall, so one fall read 7 us. Each edge is now
timed from its own command edge, with the swing taken from the gate's level
just before the switch is turned off.
