False settling tail from trapezoidal integration
================================================

The first ref_start runs showed the IREF_DAC current creeping by 0.1% over
20 us after PD release, while every node voltage of the reference stayed
constant to 1 nV. The creep was the trapezoidal rule ringing on the
capacitive currents of the PD edge, not the circuit, and it made the 0.1%
settling time read as the whole window. The transient benches of tp_ref and
tp_dac run with method=gear and reltol 1e-5, and the tail is gone. The DNL
and range benches solve operating points, where no integration method
applies.
