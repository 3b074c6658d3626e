Full scale over 1400 uA at a crossing and 6.5% spread with mismatch
===================================================================

The first tp_ref set its current with res_high_po, which moves by -15% and
+14% over the resistor corners and rises only 500 ppm/K, against a PTAT
delta-VGS that rises 19% from 27 C to 85 C. Its core also gained 12% per volt
of VDD through drain-induced barrier lowering in the L 1 pair. At ss devices
with low resistors, 85 C and VDD 1.98 V the DAC took 142.3 uA, which is 1423 uA
in the channel (range bench, `signoff sim sim/crossings.toml range --corner
ss_rlow_hot --samples 0`). With mismatch the spread was 6.5% (one sigma, 20
samples at typical, scratch transient of tp_ref and tp_dac into the mirror
stand-in), because the single 4 um2 diode xn1 set both the delta-VGS against
its eight partners and the current of the twelve sinks, at gm/ID 21.

The degeneration is now res_generic_nd at W 4, which spreads 10% over the
resistor corners and rises 1400 ppm/K, and the core runs at 2.8 uA a branch
so the sink multiplies by 4 in place of 12. The NMOS units are 22/4 and the
PMOS units 8/8, which cut the spread to 1.9%. The full scale now spans 783 to
1219 uA over the corners and crossings (`make crossings`), and
full_scale_mismatch bounds it with mismatch at slow_cold and fast_hot.
