Range ratio 3.4% low from the DAC sink
======================================

The first tp_ref took IREF_DAC straight from the drains of the twelve sink
devices, which run in weak inversion at L 1. The DAC bias line, and with it
the sink drain, sits 0.2 V higher on the low range than on the high range, so
drain-induced barrier lowering gave the low range 2.5% more bias current. The
high-to-low full-scale ratio came out at 9.66 at typical (scratch transient of
tp_ref and tp_dac into the mirror stand-in). An NMOS cascode (xnc) now holds the
sink drain at 0.12 V, biased from a 0.25 uA branch (xp4, xnd). The range bench
gives 9.958, 9.957 and 9.946 at typical, slow_cold and fast_hot.
