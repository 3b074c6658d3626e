Level start-up pulled reference nodes below VSS
===============================================

The first level start-up of tp_ref (xsu2 pulling DET high while NGATE is low,
xst pulling PGATE down) slammed PGATE from VDD to 0.12 V within 15 ns of the
PD release. At fast_hot the gate-channel charge of the 2/11.2 cascode copy xp4
pulled CASC to -0.51 V (2.49 V across xp4), the forming channel of xsu2 pulled
DET to -0.4 V, and the fast NGATE clamp pulled SINK and DEGEN to -0.1 V on PD
assertion (edges bench, `signoff sim signoff/tame_pulse.toml edges --corner
fast_hot --samples 0`, scratch states of the netlist). With a 5.5/1 detector
the xsu2 pull-up, 2.2 uA at fast_hot, also outran the detector, so the start-up
stayed on and the DAC took 147 uA in place of 117 uA.

xst is now 1/8, so PGATE falls over about 100 ns, xp4 is 0.42/2.4 and xp3
1/5.4, the NGATE clamp is 0.42/1, the PD switch xsu1 sits on the DET side so
the xsu2 channel stays formed in power-down, the detector is 11/1, and the PD
inverter is thick oxide. The largest voltage across a tp_ref device in the
edges bench fell to 2.03 V at fast_hot, from PD_N falling 48 mV below VSS at
the PD release.
