Reference nodes driven below VSS around power-down
==================================================

In the first power-down scheme of tp_ref three nodes went below VSS at fast_hot
(1.98 V). The node between the DAC sink and its cascode (SINK) had no clamp, and
the falling cascode gate pushed it to -0.27 V on PD assertion, which put 2.25 V
across xnc. The NGATE clamp pulled DEGEN to -0.16 V through the gates of xn2,
2.14 V across xn2. On PD release the 1 V step of PGATE pulled BGATE and CASC to
-0.15 V through the channels of xp3 and xp4, 2.13 V across xp4. SINK and DEGEN
now have clamps, and the clamps of SINK, CASC and BGATE are driven by PD_LATE,
which falls only after the kick. A scratch transient at fast_hot with every
device's terminal voltages scanned (PD asserted and released, EN and RANGE
toggled, VDD removed with VDDH present) then gave at most 2.05 V across a tp_ref
device, for 14 ns at the PD release, and at most VDD in steady power-down.
