* ------------------------------------------------------------------------------
* tp_mirror.spice  Gain-boosted NMOS mirror of gain 10
* ------------------------------------------------------------------------------

.subckt tp_mirror VDD VSS EN IDAC VCI X XREF VG M

* enable inverter, VDD domain
xinv_p       ENB        EN         VDD        VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xinv_n       ENB        EN         VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Matched units, 2 in, 20 out, 4 dummies
* ------------------------------------------------------------------------------

* The units share one size so that the gain is set by matching alone.
xin1         XREF       IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xin2         XREF       IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58

xout01       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout02       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout03       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout04       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout05       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout06       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout07       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout08       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout09       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout10       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout11       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout12       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout13       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout14       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout15       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout16       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout17       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout18       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout19       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xout20       X          IDAC       VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58

xdummy1      VSS        VSS        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xdummy2      VSS        VSS        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xdummy3      VSS        VSS        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58
xdummy4      VSS        VSS        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24    l=0.6  ad=6.96   as=6.96   pd=48.58  ps=48.58

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------

* input branch, gate from the booster bias
xcin1        IDAC       VCI        XREF       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=25    l=0.5  ad=7.25   as=7.25   pd=50.58  ps=50.58
xcin2        IDAC       VCI        XREF       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=25    l=0.5  ad=7.25   as=7.25   pd=50.58  ps=50.58

* output branch, gate driven by the booster
xcout1       M          VG         X          VSS   sky130_fd_pr__nfet_g5v0d10v5 w=25    l=0.5  ad=7.25   as=7.25   pd=50.58  ps=50.58
xcout2       M          VG         X          VSS   sky130_fd_pr__nfet_g5v0d10v5 w=25    l=0.5  ad=7.25   as=7.25   pd=50.58  ps=50.58
xcout3       M          VG         X          VSS   sky130_fd_pr__nfet_g5v0d10v5 w=25    l=0.5  ad=7.25   as=7.25   pd=50.58  ps=50.58
xcout4       M          VG         X          VSS   sky130_fd_pr__nfet_g5v0d10v5 w=25    l=0.5  ad=7.25   as=7.25   pd=50.58  ps=50.58

* ------------------------------------------------------------------------------
* Parking while EN is low
* ------------------------------------------------------------------------------

xpark_x      X          ENB        VSS        VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends tp_mirror
