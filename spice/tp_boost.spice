* ------------------------------------------------------------------------------
* tp_boost.spice  Folded-cascode booster for the output cascode
* ------------------------------------------------------------------------------

.subckt tp_boost VDD VDDH VSS PD PDH EN IREF_BOOST X XREF VG VCI

* enable inverter, VDD domain
xen_p        ENB        EN         VDD        VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xen_n        ENB        EN         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58

* power-down inverter, VDDH domain
xpd_p        PDHB       PDH        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpd_n        PDHB       PDH        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* diode for the 2 uA that tp_ref sinks
xdiode       IREF_BOOST IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* NMOS cascode gate, 1 uA
xnbc_src     NBC        IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnbc         NBC        NBC        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=10   ad=0.145  as=0.145  pd=1.58   ps=1.58

* PMOS cascode gate, 1 uA
xpbc_sink    PBC        NBC        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=10   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpbc         PBC        PBC        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=0.5   l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58

* input cascode gate of the mirror, 2 uA
* The replica runs at the density of the input cascode at full scale, and
* the resistor sets XREF there. PTAT over R times R keeps it near 0.35 V.
xvci_src     VCI        IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xvci         VCI        VCI        VLEVEL     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
* Drawn as four strips in series, each 46.76 um so that with its own head
* the chain equals one strip of 190 um (within 0.05% at every corner).
xrlevel1     VLEVEL     VLEVEL_1   VSS              sky130_fd_pr__res_high_po w=0.35 l=46.76
xrlevel2     VLEVEL_1   VLEVEL_2   VSS              sky130_fd_pr__res_high_po w=0.35 l=46.76
xrlevel3     VLEVEL_2   VLEVEL_3   VSS              sky130_fd_pr__res_high_po w=0.35 l=46.76
xrlevel4     VLEVEL_3   VSS        VSS              sky130_fd_pr__res_high_po w=0.35 l=46.76

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* tail, 4 uA
xtail1       TAIL       IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xtail2       TAIL       IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* input gate resistors
* No DC flows in them. The loop bench opens them for AC alone to break the
* loop at both inputs without moving the operating point.
xrin_x       X          GX         VSS              sky130_fd_pr__res_high_po w=0.35 l=10
xrin_ref     XREF       GREF       VSS              sky130_fd_pr__res_high_po w=0.35 l=10

* input pair, long and narrow for a low gm
xin_ref      F1         GREF       TAIL       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58
xin_x        F2         GX         TAIL       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58

* top current sources, 4 uA a side
xtop1_1      P1         IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xtop1_2      P1         IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xtop2_1      P2         IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xtop2_2      P2         IREF_BOOST VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* cascodes
xpc1         O1         PBC        P1         VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xpc2         VG         PBC        P2         VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnc1         O1         NBC        F1         VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnc2         VG         NBC        F2         VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58

* folding mirror, diode side on O1
xsink1_1     F1         O1         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xsink1_2     F1         O1         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xsink2_1     F2         O1         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xsink2_2     F2         O1         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Parking
* ------------------------------------------------------------------------------

* power-down: current-source gates to the rail that turns them off
xpark_pb     IREF_BOOST PDHB       VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpark_pbc    PBC        PDHB       VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpark_o1     O1         PD         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpark_nbc    NBC        PD         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpark_vci    VCI        PD         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* EN low: cascode gate to VSS, as in power-down
xpark_vg     VG         ENB        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends tp_boost
