VDD loss detector during a VDDH ramp
====================================

With VDD absent and VDDH rising at 0.5 V/us, LOST asserted at VDDH 1.34 V,
fell at 2.49 V and returned only 2 us after VDDH reached 5 V (figures of the
signed-off review). Both top switches were then driven off for 4.14 us at
typical and the electrode floated (drivers bench, ``make
scratch-loss-hold``). The detector's pull-up is a stack of 32 long PMOS whose inner nodes
cannot follow the ramp, so RAW lagged VDDH, and the inverter after it read
the lag as VDD present. Its hysteresis was 25 to 30 mV.

RAW now has a 100 fF MIM capacitor to VDDH, which carries it up with a fast
ramp, and a feedback PMOS driven by LOST_B that shorts the last eight
pull-up devices while LOST is asserted. The pull-down must then beat a third
more current, which gives 0.13 to 0.15 V of hysteresis. A first cut that
shorted the last 24 devices latched: at VDD 1.8 V the pull-down could no
longer win and the loss bench found LOST asserted throughout. Shorting 16
released only at VDD 1.576 V, inside the supply range (``make
scratch-loss-feedback``, patches ``tests/scratch/loss_feedback_24.patch``
and ``loss_feedback_16.patch``). With the present hold
the drivers bench finds no top switch driven off during the ramp for longer
than 0.05 ns at fast_hot (row top_off_without_vdd, at most 0.5 us), and the
loss bench has LOST assert at 1.27 to 1.30 V and release at 1.42 to 1.44 V
at the sign-off corners, each at its own VDDH.

``make scratch-loss-hold`` runs the drivers and loss benches on a copy
without the capacitor and the feedback device (patch
``tests/scratch/loss_detector_no_hold.patch``).
