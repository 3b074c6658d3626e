Shifter stall during a slow VDD collapse
========================================

In the collapse bench of ``sim/supply.toml`` VDD falls from 1.8 V to 0 V in
1 ms while pulses fire. With the detector of commit 554cc77 (``make dip`` and ``make dip CORNER=slow_cold``,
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

Fix
---

The detector is now a ratioed stage followed by two thick inverters on VDDH.
The pull-down is two thick NMOS of 0.42/20 in series with their gates on VDD,
so it needs the threshold plus an overdrive, as the shifter pull-downs do.
The pull-up is 32 thick PMOS of 0.42/20 in series with their gates on VSS, so
its current follows VDDH as the shifters' cross-coupled PMOS do. The stage's
output RAW rests at VSS with VDD present and at VDDH without it, so the two
inverters behind it draw no static current, and they turn its soft transfer
curve into one fast LOST edge.

Earlier variants were rejected on the loss bench. A thick or thin NMOS diode
in the source of the former pull-down added 0.6 to 0.75 V with the body
effect and put the release above 1.62 V at ss, 0 C and VDDH 5.5 V. A single
0.42/20 pull-down against the former VDD-gated stack moved its threshold by
0.19 V between VDDH 4.5 and 5.5 V, because that stack's current changes
sixfold, and it was below the flip floor at ss, 0 C and VDDH 4.5 V. The
ratioed stage alone, without the inverters, removed the stall but gave E2 a
peak of 0.709 V above VDDH at slow_cold: its output climbed from 0.75 V to
1.46 V over 7 us, turned the bottom-switch shifter of the running phase off
through its clearing device at about 1 V, and reached the setting devices of
the top-switch shifters, which face a stronger pull-up, only near VDDH/2, so
E2 had no path for 13 us.

The loss bench (``make loss CORNER=C``) gives the following figures with the
fix.

.. list-table::
   :header-rows: 1

   * - Corner
     - LOST rises at VDD
     - LOST falls at VDD
     - Lowest VDD of a full shifter flip
     - Detector current with VDD present
   * - typical
     - 1.317 V
     - 1.346 V
     - 1.085 V
     - 0.127 uA
   * - slow_cold
     - 1.324 V
     - 1.352 V
     - 1.113 V
     - 0.098 uA
   * - fast_hot
     - 1.283 V
     - 1.315 V
     - 1.036 V
     - 0.146 uA
   * - ff_hot_low
     - 1.168 V
     - 1.198 V
     - 0.970 V
     - 0.095 uA
   * - sf_cold_high
     - 1.322 V
     - 1.345 V
     - 1.016 V
     - 0.164 uA

LOST now asserts at least 0.2 V above the flip floor at every corner run and
releases at least 0.27 V below 1.62 V. ss_cold_low gives the figures of
slow_cold. The collapse bench (``signoff sim sim/supply.toml collapse
--corner slow_cold,typical,fast_hot --samples 0``) gives the following
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - VDD at which LOST rises and falls
     - 1.317 V, 1.437 V
     - 1.324 V, 1.439 V
     - 1.283 V, 1.414 V
   * - E1 and E2 peak over VDDH
     - 4 mV, 72 mV
     - 4 mV, 167 mV
     - 4 mV, 78 mV
   * - Double layer at 1.3 ms
     - -0.06 mV
     - -0.21 mV
     - -0.67 mV
   * - Last pulse, full scale and charge mismatch
     - 985.8 uA, 0.0019 %
     - 835.4 uA, 0.0020 %
     - 1213.9 uA, 0.0056 %

The release on the 100 us return ramp of the collapse bench lies about 0.1 V
above that of the loss bench's 1 ms ramp, because RAW must charge through the
starved stack. The stress figure of the collapse window was not computed for
these runs.

The rows loss_margin and loss_release_headroom hold these figures at every
corner of sign-off. The detector of commit 554cc77 fails loss_margin
(-0.26 V at typical). A copy with a thick NMOS diode in the source of the
pull-down (``make scratch PATCH=tests/scratch/loss_release_high.patch
BENCH=loss CORNER=slow_cold``) keeps LOST asserted at VDD 1.62 V, so LOST
never crosses VDDH/2 and both rows fail as not measured.
