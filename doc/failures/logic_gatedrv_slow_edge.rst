Bottom-switch edge too fast at the typical corner
=================================================

The first slow tp_gatedrv output stage (NMOS 0.42/8, PMOS 0.42/2.5) gave
93 ns rise and 100 ns fall into 0.56 pF at typical, at the lower limit of the
100 to 300 ns window. The length was raised to 0.42/14 and 0.42/5, which gave
173 to 211 ns at the three corners but 279 ns at ss, 4.5 V and 85 C. Lengths
of 12.5 and 4.5 um then centred the window, with 155 to 167 ns at typical and
241 to 250 ns at ss, 4.5 V, 85 C (drivers bench). The hold clamp described in
"Off bottom-switch gate lifted by drain coupling" later moved the NMOS to
16 um.

The first netlist named the length parameter ln, which ngspice reads as the
natural logarithm, so every output device failed to elaborate. The stage
parameters are now width_n, length_n, width_p and length_p.
