DAC drains floating above VDD in power-down
===========================================

In the first tp_dac every switched-off unit and every switched-off diode unit
left its drain floating at VDD. When PD parked the bias line at VDD, the units
turned off and their gate coupling lifted those drains to 2.27 V at fast_hot
(1.98 V), where they stayed for microseconds, discharging only through the
drain junctions. The range switches then saw 2.30 V and the unit switches
2.25 V. A slower bias-line clamp alone left 2.27 V. The diode switches are now
left on in power-down (base group tied to VDD, low-range group on when RANGE is
low or PD high), so their drains follow the bias line, and the units of each
bit share one drain node, which a small keeper ties to VDD while PD is high.
The same scan as in the reference note then gave at most VDD in steady power-down
and at most 2.11 V for under 1 ns on logic edges.
