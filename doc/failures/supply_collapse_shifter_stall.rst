Shifter stall during a slow VDD collapse
========================================

In the collapse bench of ``sim/supply.toml`` VDD falls from 1.8 V to 0 V in
1 ms while pulses fire. With the detector of commit 554cc77, which is still
the committed design (``make dip`` and ``make dip CORNER=slow_cold``,
doc/records.rst section 21), the SP1 shifter stops halfway at VDD 1.05 V,
its top switch turns off again, and all four bridge switches stay off from
623.6 us until LOST rises at 745.8 us. The 30 nC of the unfinished pulse stay
on the double layer, and E2 floats 0.317 V above VDDH at typical and 0.399 V
at slow_cold, above the 0.3 V that the stop rows allow.

Cause
-----

LOST is asserted only once VDD falls below the thick NMOS threshold, while a
level shifter needs that threshold plus the overdrive at which its
pull-downs beat the cross-coupled PMOS. The loss bench (``make loss
CORNER=C``, ``benches/loss.sp``) measures both while VDD falls to 0 V in
1 ms, with both shifters flipping every 2 us, and takes the lowest VDD of a
full flip (output below 20% of VDDH) over all four pull-downs. On the
committed design it gives the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - LOST rises at VDD
     - Lowest VDD of a full shifter flip
     - Margin
   * - typical
     - 0.818 V
     - 1.085 V
     - -0.268 V
   * - slow_cold
     - 0.854 V
     - 1.113 V
     - -0.259 V
   * - fast_hot
     - 0.736 V
     - 1.036 V
     - -0.299 V
   * - ss_cold_low at VDDH 5.5 V
     - 0.916 V
     - 1.178 V
     - -0.262 V
   * - ff_hot_low
     - 0.682 V
     - 0.970 V
     - -0.289 V

Attempt
-------

One change to the detector was simulated and is not committed, because it
moves the failure instead of removing it. The pull-down was two thick NMOS of
0.42/20 in series with their gates on VDD, so it needed the threshold plus an
overdrive, and the pull-up was 32 thick PMOS of 0.42/20 in series with their
gates on VSS, so its current followed VDDH as the shifter's cross-coupled
PMOS does. Earlier variants were rejected on the loss bench. A thick or thin
NMOS diode in the source of the former pull-down added 0.6 to 0.75 V with the
body effect and put the release above 1.62 V at ss, 0 C and VDDH 5.5 V. A
single 0.42/20 pull-down against the former VDD-gated stack moved its
threshold by 0.19 V between VDDH 4.5 and 5.5 V, because that stack's current
changes sixfold, and it was below the flip floor at ss, 0 C and VDDH 4.5 V.
The following table gives the loss bench figures of the attempt.

.. list-table::
   :header-rows: 1

   * - Corner
     - LOST rises at VDD
     - LOST falls at VDD
     - Lowest VDD of a full shifter flip
     - Detector current with VDD present
   * - fast_hot
     - 1.262 V
     - 1.309 V
     - 1.036 V
     - 0.146 uA
   * - ss_cold_low at VDDH 4.5 V
     - 1.303 V
     - 1.349 V
     - 1.113 V
     - 0.098 uA
   * - ss_cold_low at VDDH 5.5 V
     - 1.420 V
     - 1.458 V
     - 1.178 V
     - 0.153 uA

The collapse bench of the attempt (``signoff sim sim/supply.toml collapse
--corner C --samples 0``) gave the following figures. An interval with all
four switches off was read from collapse.raw with a top switch counted as on
with its gate more than 1 V below VDDH and a bottom switch with its gate above
1 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - VDD at which LOST rises and falls
     - 1.297 V, 1.448 V
     - 1.303 V, 1.454 V
     - 1.262 V, 1.426 V
   * - Intervals with all four switches off, 200 us to 1.42 ms
     - none
     - none
     - none
   * - E1 and E2 peak over VDDH
     - 4 mV, 144 mV
     - 4 mV, 709 mV
     - 4 mV, 78 mV
   * - Double layer at 1.3 ms
     - -0.09 mV
     - -0.22 mV
     - -0.49 mV
   * - Last pulse, full scale and charge mismatch
     - 985.8 uA, 0.0019 %
     - 835.4 uA, 0.0020 %
     - 1213.9 uA, 0.0056 %

At slow_cold the shifters no longer stall, but E2 reaches the drain diode of
its top switch at 382.4 us (VDD 1.32 V), 13 us before LOST reaches VDDH/2.
The ratioed detector has a soft transfer curve, so LOST climbs from 0.75 V to
1.46 V over 7 us while VDD falls by 10 mV. At about 1 V it turns on the
clearing device (xmc) of the SN2 shifter, which overpowers the stacked 0.42/4
pull-up of SN2_H, and the bottom switch turns off in PHASE2. The setting
devices (xms) of the top-switch shifters face the stronger 0.42/0.8 pull-up
and need LOST near VDDH/2, so the top switch of E2 is still off and the
electrode current drives E2 into the diode. The stress figures of
these runs were not computed.

Next step
---------

LOST must reach the clearing and setting devices as one fast edge. Two thick
CMOS inverters in the VDDH domain behind the ratioed stage would do that
without static current, because their input rests at VSS with VDD present and
at VDDH without it. Their output during a VDDH power-up with VDD absent must
be checked with the drivers bench (top_gate_without_vdd), since the input
follows VDDH only through the slow stack. This has not been simulated.
