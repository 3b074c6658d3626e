Operating point finds the reference off
=======================================

A plain .op of tp_ref and tp_dac at fast_hot converged to the zero-current
state of the self-biased core (IDAC 15 nA at code 63), which is a valid DC
solution of any beta multiplier. The start-up network acts only on edges, so
DC analysis cannot see it. Every bench of these blocks therefore starts from a
VDD ramp in a transient and takes its figures once the reference has started,
and the DNL bench holds each code for 1 us in one transient in place of 64
operating points.
