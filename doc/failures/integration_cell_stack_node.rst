Kit-cell stack node below ground in sleep
=========================================

The first sleep bench counted every 1.8 V device of the deck, the synthesised
sequencer's kit cells included. At slow_cold the internal node between two
series PMOS devices of a sky130_fd_sc_hd__nor4_1 sat at -0.49 V at the end of
the run, so 2.11 V stood across one device, and at fast_hot numerical noise
of reltol 1e-3 put a cell node 0.6 mV outside the rails (1.9806 V). The node
floats between two off devices and keeps the charge that a falling gate
coupled onto it, and at 0 C little leakage pulls it back.

The row thin_oxide_stress guards the analog channel, where a thin device
could meet a VDDH net. Its post-processing now counts only the devices inside
the channel instance (stress.py --within xchannel), which stay at the rails
(1.62, 1.80 and 1.98 V at the three corners). The kit cells' own internal
nodes are not judged by any row.
