Off-state leakage of short PMOS devices at fast_hot
===================================================

The PGATE clamp, the DAC unit switches and the logic PMOS were first drawn at
L 0.15. At ff and 85 C an off pfet_01v8 of that length leaks 3.3 nA per um
(a 0.6 V op of single devices), against 0.2 pA per um at L 0.3. The 4 um clamp
fed 13 nA into the 1 uA core and moved the full scale by 1.5% at fast_hot, and
63 off unit switches would have leaked 0.2 uA, 0.13 LSB, into IDAC at code 0.
Every pfet outside the mirror units is now at L 0.3 or longer, with the width
doubled where the drop matters.
