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

Not mended yet. A fix must keep the select lines between the rails, for
example by slower select edges together with a steering switch that holds
U at the IDAC level while a bit is off, or by thick-oxide switches and
select logic.
