Operating point finds the reference off
=======================================

A plain .op of tp_ref and tp_dac at fast_hot converged to the zero-current
state of the self-biased core (IDAC 15 nA at code 63), which is a valid DC
solution of any beta multiplier. The start-up network acts only on edges, so
DC analysis cannot see it. Every bench of these blocks therefore starts from a
VDD ramp in a transient and takes its figures once the reference has started,
and the DNL bench holds each code for 1 us in one transient in place of 64
operating points.

The reworked reference has a level start-up, and the DNL bench now takes one
operating point a code. Its code currents agree with the transient form within
3e-4 LSB at typical, slow_cold and fast_hot and on three mismatch samples, and
the reference current is the same to 0.01%. The operating point also finds the
working state on a copy without the start-up pull-up
(``tests/scratch/no_start_up.patch``) at typical and fast_hot, so the DC bench
says nothing about start-up, which the ref_start bench covers. The bench
writes no dnl.txt when the reference current is below 5 uA at any code, and a
copy with PD held high (3.9 pA) fails the run.
