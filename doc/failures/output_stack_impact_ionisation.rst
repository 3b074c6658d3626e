Substrate current of the output stack at high M
===============================================

With the bottom switches driven to VDDH, a switch in PHASE1 ran in triode and
M followed the low-side electrode, from 3.30 down to 2.82 V, while in PHASE2
the saturated switch held M near 3.35 V. The four output cascodes then carried
up to 3.6 V drain-source, and their impact-ionisation current, which leaves
through the body, added to the load current. On the output bench (fast_hot at
0 C and VDDH 5.5 V) the substrate current reached 3642 ppm of the load
current, the output resistance fell to 0.23 Mohm over a 0.4 V window, and the
pulse bench at the same setting gave 0.135% charge mismatch.

The bottom-switch gates now swing to GNH, one PMOS diode below VDDH, which
tp_drvbias makes and decouples. A saturated switch then holds M near 2.8 V,
so the cascode and the switch each see at most about 2.5 V. At a 3.0 V load
and VDDH 4.5 V the switch enters triode, and its width was doubled to 80 um to
keep the compliance. The scratch copy without the fix is made by
``make scratch-gate-level-output`` and ``make scratch-gate-level-pulse``
(patch ``tests/scratch/without_gate_level.patch``).
