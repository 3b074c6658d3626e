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
* LOST is an inverter of VDD in the VDDH domain with a starved pull-up. The
* diode and the long stack keep the current with VDD present under 0.2 uA at
* ff, 5.5 V and 85 C, and LOST rises to about VDDH - 0.5 V once VDD is below
* the NMOS threshold.

xlost_dn     LOST       VDD        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=1    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ wins over the stack from VDD 0.9 V up
xlost_diode  UP0        UP0        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ source degeneration of the stack
xlost_up1    UP1        VDD        UP0        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42   $ gate on VDD, weakest while VDD is present
xlost_up2    UP2        VDD        UP1        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up3    UP3        VDD        UP2        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlost_up4    LOST       VDD        UP3        VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=20   ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends tp_drvbias
