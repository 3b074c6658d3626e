* ------------------------------------------------------------------------------
* tp_drvbias.spice  Bottom-gate level and VDD loss detector
* ------------------------------------------------------------------------------

.subckt tp_drvbias VDD VDDH VSS PDH_B GNH LOST

* ------------------------------------------------------------------------------
* Bottom-gate level
* ------------------------------------------------------------------------------
* GNH sits one PMOS diode below VDDH, so a saturated bottom switch holds M
* near mid-rail and splits the drain-source voltage of the output stack
* between the switch and the output cascode.

xlevel       GNH        GNH        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ wide for a low drop, puts M near mid-rail at ss and ff
xsink1       GNH        PDH_B      SINK1      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ stack of four, 2 to 4 uA at full gate drive
xsink2       SINK1      PDH_B      SINK2      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xsink3       SINK2      PDH_B      SINK3      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xsink4       SINK3      PDH_B      VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xdecouple    GNH        VSS                         sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                           $ 1.8 pF, holds GNH while a driver charges its gate

* ------------------------------------------------------------------------------
* VDD loss detector
* ------------------------------------------------------------------------------
* A ratioed stage compares VDD against a starved pull-up from VDDH. Its
* pull-down needs a thick threshold plus an overdrive, as the shifters' own
* pull-downs do, so LOST asserts at VDD 1.27 to 1.30 V, above the
* lowest VDD at which every shifter still flips, and releases at 1.42 to
* 1.44 V at the sign-off corners, each at its own VDDH. Both levels rise
* with VDDH and move with process and temperature. The pull-up's gates sit on
* VSS, so its current follows VDDH as the shifters' PMOS do. Two inverters
* turn RAW's slow transfer into one fast LOST edge, so the clearing and
* setting devices of the shifters act together.

xlost_dn1    RAW        VDD        DN1        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ two in series, threshold plus overdrive
xlost_dn2    DN1        VDD        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up1   UP1        VSS        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42  $ 32 in series, under 0.2 uA at ff, 5.5 V, 85 C
xlost_up2   UP2        VSS        UP1        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up3   UP3        VSS        UP2        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up4   UP4        VSS        UP3        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up5   UP5        VSS        UP4        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up6   UP6        VSS        UP5        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up7   UP7        VSS        UP6        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up8   UP8        VSS        UP7        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up9   UP9        VSS        UP8        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up10  UP10       VSS        UP9        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up11  UP11       VSS        UP10       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up12  UP12       VSS        UP11       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up13  UP13       VSS        UP12       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up14  UP14       VSS        UP13       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up15  UP15       VSS        UP14       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up16  UP16       VSS        UP15       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up17  UP17       VSS        UP16       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up18  UP18       VSS        UP17       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up19  UP19       VSS        UP18       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up20  UP20       VSS        UP19       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up21  UP21       VSS        UP20       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up22  UP22       VSS        UP21       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up23  UP23       VSS        UP22       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up24  UP24       VSS        UP23       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up25  UP25       VSS        UP24       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up26  UP26       VSS        UP25       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up27  UP27       VSS        UP26       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up28  UP28       VSS        UP27       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up29  UP29       VSS        UP28       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up30  UP30       VSS        UP29       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up31  UP31       VSS        UP30       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up32  RAW        VSS        UP31       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42

* hold
* The capacitor carries RAW up with VDDH, because the starved pull-up cannot
* follow a 0.5 V/us VDDH ramp while VDD is absent. Once LOST is asserted, the
* feedback device shorts the last eight pull-up devices, so VDD must rise
* about 0.13 V above the assert level to release LOST.
xlost_fb     RAW        LOST_B     UP24       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_cap    VDDH       RAW                         sky130_fd_pr__cap_mim_m3_1   w=7     l=7

* edge
xlost_in     LOST_B     RAW        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ input rests at a rail, so no static current
xlost_ip     LOST_B     RAW        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.84  l=1    ad=0.244  as=0.244  pd=2.42   ps=2.42
xlost_on     LOST       LOST_B     VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives six CLR and SET gates and 60 fF of wire
xlost_op     LOST       LOST_B     VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends tp_drvbias
