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

Not mended yet. A clamp or switch that turns off always injects charge
outward, and at fast_hot a node resting at a rail has no margin. Every node of
tp_ref that rests at a rail must therefore either touch thick-oxide
devices alone or be driven inward while its clamp lets go, for example by a
start-up that lifts NGATE before PGATE moves, and by CASC and BGATE left on
their diodes in power-down rather than clamped to VSS. DET meets the same
rule through the detector xdet, whose source is at VSS, so its high level
must stay below VDD.
