DAC select lines driven below VSS by the switch channels
========================================================

At fast_hot (VDD 1.98 V) a code step from 0 to 63 drives SEL_N5 to -0.20 V
for under 1 ns: as the 32 switches of bit 5 turn on, their sources (U5) fall
from VDD to about 1.1 V and the gate-channel charge of the switches pushes the
select line below VSS faster than the two-high NAND pull-down can hold it. The
select line then stands 2.18 to 2.21 V from VDD across the NAND pull-ups and
from the switch bulk. Smaller steps of the same kind appear on every bit
(2.07 to 2.16 V), and the fast edges of the kit buffers lift the outputs of
the input inverters up to 0.1 V above VDD through their gate-drain overlap
(edges bench at fast_hot). Doubling
the NAND pull-down width only took SEL_N5 from -0.23 to -0.20 V.

Not mended yet. A fix must keep the select lines between the rails, for
example by slower select edges together with a steering switch that holds
U at the IDAC level while a bit is off, or by thick-oxide switches and
select logic.
