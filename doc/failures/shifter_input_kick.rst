Level shifter inputs kicked past the rails by the output edges
==============================================================

Each tp_lvlshift takes a sequencer output from a kit buffer (sky130_fd_sc_hd__buf_2
on VDD) and flips a cross-coupled VDDH latch through two g5v0d10v5 pull-downs,
xmnb (6/0.5) on OUTB and xmno (4/0.5) on OUT. In the first design IN drove
xmnb directly and a 1.8 V inverter (xmip 1/0.5, xmin 0.5/0.5) made INB for
xmno. The 5 V edges of OUTB and OUT couple back through the gate-drain overlap
of the pull-downs and drive INB and IN past the rails, so the input inverter
PMOS xmip carried 2.086 V for about 1 ns at each sequencer edge at typical. The kit buffer's own devices see the same kick on IN, so a thick xmip
alone would have moved the stress onto the buffer.

The input now has two g5v0d10v5 inverters on VDD, in the manner of the tp_dac
logic. The first (xmip 1.5/0.5, xmin 0.5/0.5) makes INB from IN and drives
xmno, and the second (xmbp 3/0.5, xmbn 1/0.5) makes IN_BUF from INB and drives
xmnb. IN carries only the small first gate, and the kicks land on INB and
IN_BUF, whose devices are all thick. The shifter has no 1.8 V device left. The
latch, the keeper and the CLR and SET forcing are unchanged, and with VDD
absent both pull-down gates still sit at VSS, so the shifter powers up with
OUT low as before.

1 Stress at the supply ramp
===========================

The following table gives the largest voltage across a 1.8 V device at every
time point of the supply benches at typical, from ``signoff sim
sim/supply.toml ramp --corner typical --samples 0`` and ``signoff sim
sim/supply.toml ramp_high --corner typical --samples 0`` (the two benches of
``make ramp CORNER=typical``, run one at a time), followed in each run folder by
``python3 benches/stress.py --within xchannel --every listing.txt ramp.raw``
for the channel and ``--within
xseq.xb_sp1,xseq.xb_sp2,xseq.xb_sn1,xseq.xb_sn2,xseq.xb_pd`` for the kit
buffers that drive the shifters. tp_mirror and tp_boost come from their
extracted layouts and every other block from its schematic. "Before" is the
design of commit 6906978.

==========================  ==================  ====================
Figure                      before              after
==========================  ==================  ====================
ramp, channel               2.087 V (xmip)      1.859 V (tp_ref xcp)
ramp, shifter buffers       1.851 V             1.903 V
ramp_high, channel          2.086 V (xmip)      1.859 V (tp_ref xcp)
ramp_high, shifter buffers  1.851 V             1.892 V
==========================  ==================  ====================

The channel's largest voltage is now tp_ref's PGATE clamp xcp at the PD
release, the case already open in the thin_oxide_edges row. tp_ref has since been moved onto g5v0d10v5 devices alone (attempt 4 of ``doc/failures/bias_dac_logic_overshoot.rst``), and the supply benches were not run again with it. Without tp_ref
(``--within`` naming every other channel instance) the ramp run gives 1.438 V,
on the DAC units. The buffers overshoot their own edges by up to 0.1 V, more
than before, because the thick first gate loads them less than the 1.8 V
inverter did. At fast_hot VDD is the 1.98 V limit itself, so any overshoot of
a 1.8 V buffer passes it, as it does in the edges bench.

Note that the ramp bench stopped at 10.155 ms with a time reversal in the
Icarus shim, after the first phase of the pulse, both before and after the
change. signoff counts that run as failed, and its figures above come from the
raw file written up to the stop, which holds the ramp and the sequencer edges
of the wake and the first phase. ramp_high ran
to its end.

2 Rows that the shifter feeds
=============================

The following table compares the rows with the README results (the clean-clone
run of commit 6231161). The commands were ``signoff sim
signoff/tame_pulse.toml drivers --corner typical,slow_cold,fast_hot --samples
0``, the same for loss, ``... pulse --corner typical --samples 0`` and ``...
sleep --corner fast_hot --samples 0``, each with ``-j 1``.

===============================  ==============================  ==============================
Row                              README (typical, slow_cold,     after (typical, slow_cold,
                                 fast_hot)                       fast_hot)
===============================  ==============================  ==============================
top_edge (ns)                    0.797, 0.825, 0.852             0.799, 0.822, 0.855
top_edge_match (ns)              0.0048, 0.0170, 0.0038          0.0051, 0.0197, 0.0080
bottom_edge_fastest (ns)         159.9, 159.2, 142.2             160.2, 146.2, 142.2
bottom_edge_slowest (ns)         180.0, 225.0, 198.2             179.8, 225.0, 205.3
shifter_crossing (ns)            4.06, 4.60, 3.65                4.73, 5.45, 4.20
bottom_gate_without_vdd (V)      0.132, 0.144, 0.152             0.133, 0.144, 0.144
top_gate_without_vdd (V)         3.1e-9, 2.2e-9, 6.4e-8          3.1e-9, 2.2e-9, 6.4e-8
bottom_gate_after_collapse (V)   3.6e-9, 3.2e-9, 2.6e-9          3.6e-9, 3.2e-9, 2.6e-9
loss_margin (V)                  0.237, 0.210, 0.245             0.237, 0.213, 0.245
loss_release_headroom (V)        0.274, 0.269, 0.305             0.274, 0.268, 0.305
charge_mismatch (%)              0.00186 at typical              0.00161 at typical
full_scale (uA)                  985.8 at typical                985.8 at typical
channel_bottom_edge (ns)         161.2 to 182.7 at typical       161.0 to 182.2 at typical
thin_oxide_stress (V)            1.98 at fast_hot                1.98 at fast_hot
power_down_current (uA)          0.291 at fast_hot, 85 C         0.291 at fast_hot, 85 C
===============================  ==============================  ==============================

Every row holds. The two thick inverters add about 0.7 ns to the crossing at
VDD 1.62 V, VDDH 5.5 V and 0 C. The fastest bottom edge at slow_cold moved
from 159.2 ns to 146.2 ns (the same bench on the design before gave 159.2 ns).
It is the fall of GN2, while GN1, whose driver and shifter are identical, falls
in 160.8 ns in the same run, so the difference lies in where the hold clamp
of tp_gatedrv catches the 10% point, and the edge stays within 100 to 300 ns.

3 Not run
=========

The other corners of the supply benches, the dip and collapse benches, the
edges bench, the crossings of ``make crossings`` and a whole ``signoff run``
were not run with this change. No bench judges the shifters' input devices
yet, so the ramp figures above are the only check of this case.
