Core nodes driven outside the rails around power-down
=====================================================

In the first power-down scheme the node between the DAC sink and its cascode
(SINK) had no clamp. When PD was asserted the falling cascode gate pushed it to
-0.27 V, so xnc saw 2.25 V from drain to source at fast_hot while the bias line
was parked at VDD. On PD release the 1 V step of PGATE coupled through the gate
channels of xp3 and xp4 and pulled BGATE and CASC to -0.15 V, which put 2.13 V
across xp4. SINK now has its own clamp, and the clamps of SINK, CASC and BGATE
are driven by PD_LATE, which falls only after the kick. A scratch transient of
the PD chain then gave at most 0.05 V below VSS on these nodes at the three
corners. PGATE still rises up to 12 mV above VDD for about a nanosecond at
each PD edge (1.991 V at fast_hot), set by the reset of the kick capacitor
against the clamp xcp.
