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
same state. With four park units the gate waits about n·UT·ln 4 (50 mV)
above its level for code 1 and settles from above, and the wake takes
9.44 us at slow_cold (``make scratch-park-units CORNER=slow_cold``, patch
``tests/scratch/park_four_units.patch``). With one unit it takes 9.10 us at
slow_cold, 9.01 us at typical and 8.76 us at fast_hot (row wake_low_code).
The wake_low deck runs at reltol 1e-4, because at 1e-3 the subthreshold
gate voltage, and with it the load current, moved between time points by
nearly the width of the 1% band.

``make scratch-idac-park CORNER=slow_cold`` runs the wake_low and low_codes
benches on a copy with IDAC pulled to VSS while EN is low (patch
``tests/scratch/idac_park_at_vss.patch``).
