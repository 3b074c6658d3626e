Full scale over 1400 uA at a crossing and with mismatch
=======================================================

The first tp_ref set its current with res_high_po, which moves by -15% and
+14% over the resistor corners and rises only 500 ppm/K, against a PTAT
delta-VGS that rises 19% from 27 C to 85 C. Its core also gained 12% per volt
of VDD through drain-induced barrier lowering in the L 1 pair. At ss devices
with low resistors, 85 C and VDD 1.98 V the DAC took 142.3 uA, which is 1423 uA
in the channel (range bench with its former mirror stand-in at the ss_rlow_hot
corner of ``sim/crossings.toml``, then with VDDH 5.0 V). With mismatch the
single 4 um2 diode xn1 set both the delta-VGS against its eight partners and
the current of the twelve sinks, at gm/ID 21. ``make unfixed-full_scale``,
which puts the first cut back on a copy, gives 1080 to 1478 uA at fast_hot over
20 samples (sigma 111 uA), 5 of them over 1400 uA.

The degeneration is now res_generic_nd at W 4, which spreads 10% over the
resistor corners and rises 1400 ppm/K, and the core runs at 2.8 uA a branch
so the sink multiplies by 4 in place of 12. The NMOS units are 22/4 and the
PMOS units 8/8, which cut the spread of the DAC current to 1.8% (one sigma,
20 samples at slow_cold). The full scale now spans 821 to 1239 uA over the
corners and crossings (``make crossings``, doc/records.rst), and the row
full_scale_mismatch holds it between 774 and 1299 uA with mismatch at
slow_cold and fast_hot.
