Wake at the lowest code
=======================

The mirror pulled IDAC to VSS in every state with EN low. At slow_cold and
code 1 of the low range the DAC then has 0.13 uA to charge the gates of 22
mirror units from VSS, and PHASE1 started 8.5 us after PD_REQ fell with the
gate still far below its level. The load current settled within 1% only
13.6 us after the release (wake_low bench, against the specification's
10 us), and a 20 us phase lost about a sixth of its charge.

The park switch has left tp_mirror. In tp_dac one more unit of the present
range feeds IDAC while EN is low and the channel is awake, so the mirror
input diode holds its gate at the level for code 1 between phases, and an
NMOS pulls IDAC to VSS in power-down only. Both phases still start from the
same state. With four park units the gate started 50 mV high at code 1 and
settled from above in 10.0 us at slow_cold. With one unit the wake takes
9.1 us at slow_cold, 9.0 us at typical and 8.7 us at fast_hot. The wake_low
deck runs at reltol 1e-4, because at 1e-3 the subthreshold gate voltage
wanders by 0.5 mV and the load current by 1% between time points.

``make scratch-idac-park CORNER=slow_cold`` runs the wake_low and low_codes
benches on a copy with IDAC pulled to VSS while EN is low (patch
``tests/scratch/idac_park_at_vss.patch``).
