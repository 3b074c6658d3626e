DAC select lines driven below VSS by the switch channels
========================================================

At fast_hot (VDD 1.98 V) a code step from 0 to 63 drives SEL_N4 to -0.23 V
for under 1 ns: as the 16 switches of bit 4 turn on, their sources (U4) fall
from VDD to about 1.0 V, and the gate-channel charge of the switches pushes the
select line below VSS faster than the two-high NAND pull-down can hold it. The
select line then stands 2.21 V from VDD across the NAND pull-ups and from the
bulk of the switches. Every bit shows a smaller step of the same kind, and the
fast edges of the kit buffers lift the outputs of the input inverters up to
0.1 V above VDD through their gate-drain overlap (edges bench at fast_hot,
``signoff sim signoff/tame_pulse.toml edges --corner fast_hot --samples 0``).
Doubling the NAND pull-down width on a scratch copy of tp_dac only moved the
worst case to 2.18 V on bit 5. Slow select gates (every NAND device 0.42/1,
also a scratch copy) made it worse, 2.60 V, because the fast D edge then
couples through their larger gates into a weakly held select line, so the
inputs themselves need slower edges before the select gates can be weakened.

Attempt 3 moved every tp_dac device that a logic edge can push past a rail
onto g5v0d10v5 devices: the input inverters, the ENABLE and LOW gates, the
six select NANDs, the 63 bit switches (4/0.5), the keepers, the bias-line
clamp and the 70 diode switches (2/0.5). At fast_hot VDD equals the limit, so
no sizing of 1.8 V logic can meet the row, because the kit buffers overshoot
their own edges by 3 to 23 mV and the select gates lift the D lines up to
57 mV above VDD. The diode switches see 1.2 to 1.3 V of gate drive above the
bias line (0.33 to 0.77 V), and their drop is 3 to 12 mV. The 1.8 V devices
left in tp_dac are the units and the diode units, whose terminals never
reach VSS. This is the tp_dac of the design now, and its
figures are repeated by ``signoff sim signoff/tame_pulse.toml edges --corner
fast_hot,typical,slow_cold --samples 0``. The tp_dac figure is ``python3
benches/stress.py --within xdac --every listing.txt edges.raw`` in the run
folder. The figures of the edges bench are given in the next table, where
"before" is the design of commit 8133540.

=========  =========  ===============  ===================
corner     before     attempt 3, row   attempt 3, tp_dac
=========  =========  ===============  ===================
fast_hot   2.209 V    2.021 V          1.555 V
typical    1.962 V    1.851 V          1.509 V
slow_cold  1.799 V    1.676 V          1.390 V
=========  =========  ===============  ===================

The DAC kept its function and its figures. At fast_hot it gave 121.4 uA at code 63 before the edges, as before.
The range bench gave a ratio of 9.973 and 985.8 uA out of the mirror at
typical (9.973 before) and 9.965 and 835.4 uA at slow_cold (9.972
before). The wake bench gave 8.32 us at typical (8.32 us before), and the dnl
bench with two samples at typical gave 0.099 to 0.153 LSB, where the design
before gave 0.100 to 0.258 LSB with the same seeds. The other benches and
corners ran with it in the next whole sign-off run.

The row is still missed, now by 24 tp_ref devices alone, at the PD release.
Its PD_N falls 41 mV below VSS at the gate of the 1.8 V PGATE clamp xcp
(2.021 V), PGATE rises 13 mV above VDD as xcp lets go, the start-up pulls
NGATE, CASC, SINK and BGATE 24 to 36 mV below VSS, and the kit buffer drives
PD itself 28 mV below VSS at xsu1. The tp_dac change was kept, because it
clears tp_dac at every corner. A scratch copy,
``tests/scratch/reference_thick_oxide.patch``, run by ``make scratch
PATCH=tests/scratch/reference_thick_oxide.patch BENCH=edges
CORNER=fast_hot``, adds tp_ref's power-down switches and clamps on g5v0d10v5
devices, the NMOS clamps let go by a slow PD_LATE and xcp by a slow PD_N,
and the DAC sink cascode and its gate diode on g5v0d10v5 devices. It gives
2.004 V at fast_hot with 15 devices past the limit. NGATE is still pulled
24 mV below VSS as PGATE falls, DET 20 mV below VSS by the PD edge and 2 mV
above VDD as the core starts, PGATE 1.6 mV above VDD as xcp lets go, and
DEGEN 8 mV below VSS at PD assertion, and the current at code 63 moves from
121.4 to 123.9 uA.

After attempt 3 the row was still missed. A clamp or switch that turns off always injects charge
outward, and at fast_hot a node resting at a rail has no margin. Every node of
tp_ref that rests at a rail must therefore either touch thick-oxide
devices alone or be driven inward while its clamp lets go, for example by a
start-up that lifts NGATE before PGATE moves, and by CASC and BGATE left on
their diodes in power-down rather than clamped to VSS. DET meets the same
rule through the detector xdet, whose source is at VSS, so its high level
must stay below VDD.

Attempt 4 meets the row at all three corners. It puts every device of tp_ref
on g5v0d10v5 devices, so no 1.8 V device is left in the reference and the
row is set by tp_dac alone. A 1.8 V core guarded by thick cascodes was also
tried. It started and biased as before in the ref_start bench, but its
cascodes give the 1.8 V devices internal nodes that the edges bench does not
save, so stress.py could not judge it without a change to the bench. The
core keeps its delta-VGS/R topology and its level start-up. The thick NMOS
units are twice as wide as before (W 44, L 4), which keeps them near weak
inversion, and the delta-VGS is 79 mV at typical, so each degeneration
segment was lengthened from 219 to 232 um to keep 98.5 uA at code 63. The
thick PMOS has twice the threshold spread of the 1.8 V device. With 64 um2
mirror units the mismatch samples of the DAC current spread about 3.5 times
wider than before, so the units were made 64/4 (256 um2). The full-scale
samples then spread with a sigma of 34 uA at slow_cold and 40 uA at
fast_hot, against 29 and 31 uA for the design before (the range command of
the table below, run on both). The booster and cascode bias mirrors (xp3,
xp4) follow the mirror to L 4, and the start-up devices keep their currents
(xsu2 0.7 to 2.1 uA, xst 8 to 13 uA with DET high).

The figures of the final circuit are given in the next table. Every run is
on the schematic of tp_ref and tp_dac (tp_mirror and tp_boost from their
extracted layouts where the bench uses them), with ``signoff sim -j 2
signoff/tame_pulse.toml`` followed by the bench and options in the table.
A run of three corners gives its figures for typical, slow_cold and fast_hot
in that order, and "before" is the README results table of commit 6231161.

=====================  ========================================  ==============================  ===========================
figure                 bench and options                         attempt 4                       before
=====================  ========================================  ==============================  ===========================
device_max_v (row)     ``edges --corner fast_hot --samples 0``   1.460 V                         2.021 V
device_max_v (row)     ``edges --corner typical --samples 0``    1.317 V                         1.851 V
device_max_v (row)     ``edges --corner slow_cold --samples 0``  1.331 V                         1.676 V
start_us               ``ref_start --corner typical,slow_cold,   3.01, 3.56, 2.69 us             2.66, 2.90, 2.42 us
                       fast_hot --samples 0``
dip_recovery_us        same run                                  0.706, 0.737, 0.705 us          0.799, 0.838, 0.553 us
iref_dac_ua            same run                                  11.01, 9.22, 13.79 uA           not in the table
iref_boost_ua          same run                                  2.00, 1.68, 2.51 uA             not in the table
full_scale_ua          ``range --corner slow_cold,fast_hot       761.3 to 846.5 uA and           763.7 to 856.6 uA and
                       --samples 10``                            1169 to 1271 uA                 1137 to 1237 uA
ratio                  ``range --corner typical --samples 0``    9.953                           9.973
device_max_v           ``sleep --corner fast_hot --samples 0     1.98 V                          1.98 V
                       --at temp=85``
supply_ua              same run                                  0.2468 uA                       0.2906 uA
charge_mismatch_pct    ``pulse --corner typical --samples 0``    0.001772 %                      0.001861 %
full_scale_ua          same run                                  985.2 uA                        985.8 uA
wake_us                ``wake --corner typical,slow_cold,        8.322, 8.317, 8.329 us          8.322, 8.318, 8.33 us
                       fast_hot --samples 0``
phase_margin_deg       ``boost_loop --corner typical,slow_cold,  72.18, 65.76, 74.05 deg         72.16, 65.96, 74.05 deg
                       fast_hot --samples 0``
output_low_ua          same run                                  1.572, 1.313, 1.980 uA          1.57, 1.331, 1.939 uA
supply_ua              ``idle --corner typical --samples 0``     40.74 uA                        41 uA
=====================  ========================================  ==============================  ===========================

In the edges run at fast_hot the worst 1.8 V device is a DAC diode unit, and
``python3 benches/stress.py --within xref --every listing.txt edges.raw`` in
its run folder finds no 1.8 V device in tp_ref. The DAC gave 123.85 uA at
code 63 before the edges (121.4 uA before). The scratch patches that put
back an earlier tp_ref (reference.patch, reference_edges.patch and
reference_thick_oxide.patch) were rebased onto the new file and give the
same circuits as before, and no_start_up.patch ties the gate of the new xsu2
to VDD. With it, ``make unfixed-dip_start`` still gives 1e9 us for every
start figure at slow_cold. The other benches and corners, among them the
mismatch rows other than full_scale_mismatch, the whole-channel rows at
slow_cold and fast_hot and power_down_current at typical and slow_cold, were
not run and are left to the next whole sign-off run.
