* ------------------------------------------------------------------------------
* tp_ref.spice  Delta-VGS/R current reference with capacitive start-up
* ------------------------------------------------------------------------------

.subckt tp_ref VDD VDDH VSS PD IREF_DAC IREF_BOOST

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* PMOS mirror
xp1a  NGATE  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58     $ gm/ID 13 at 0.5 uA, L 4 for matching
xp1b  NGATE  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2a  PGATE  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2b  PGATE  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* NMOS pair, 1 to 8
xn1   NGATE  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58     $ gm/ID 21 at 1 uA, near weak inversion
xn2a  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58     $ eight units of xn1, 74 mV delta-VGS
xn2b  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2c  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2d  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2e  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2f  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2g  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2h  PGATE  NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58

* degeneration, 71 kOhm
xr1   DEGEN  R1     VSS  sky130_fd_pr__res_high_po  w=0.69  l=36.6    $ length trimmed for 100.0 uA at code 63, typical
xr2   R1     R2     VSS  sky130_fd_pr__res_high_po  w=0.69  l=36.6
xr3   R2     R3     VSS  sky130_fd_pr__res_high_po  w=0.69  l=36.6
xr4   R3     VSS    VSS  sky130_fd_pr__res_high_po  w=0.69  l=36.6

* ------------------------------------------------------------------------------
* DAC sink, 11.2 uA
* ------------------------------------------------------------------------------

xs1   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58     $ twelve units of xn1
xs2   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs3   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs4   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs5   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs6   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs7   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs8   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs9   SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs10  SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs11  SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xs12  SINK   NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8  w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58

* The sink is cascoded because the DAC bias line moves by 0.2 V between the
* ranges, and the weak-inversion sink alone would shift the range ratio by 3%.
xnc   IREF_DAC CASC SINK   VSS  sky130_fd_pr__nfet_01v8  w=20   l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58    $ gm/ID 20, holds SINK at 0.12 V
xp4   CASC   PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58     $ 0.25 uA, half a mirror unit
xnd   CASC   CASC   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42   ps=1.42     $ W/L 0.07 puts CASC 0.12 V above xnc's VGS

* ------------------------------------------------------------------------------
* Booster sink, 2.0 uA
* ------------------------------------------------------------------------------

xp3   BGATE  PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8  w=3.6  l=4    ad=1.044  as=1.044  pd=7.78   ps=7.78     $ 0.47 uA into xb0
xb0   BGATE  BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ gm/ID 13, thick oxide to match xb1 to xb4
xb1   IREF_BOOST BGATE VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ drain on a VDDH node
xb2   IREF_BOOST BGATE VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xb3   IREF_BOOST BGATE VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xb4   IREF_BOOST BGATE VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Power-down and start-up
* ------------------------------------------------------------------------------

* PD chain: PD_N clamps PGATE, KICK_P and KICK_N drive the start-up
* capacitors, PD_LATE clamps the outer gates after the kick
xi1n  PD_N   PD     VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi1p  PD_N   PD     VDD    VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1    ps=3.1      $ L 0.3 for low leakage at fast_hot
xi2n  KICK_P PD_N   VSS    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58     $ fast fall: the PGATE kick
xi2p  KICK_P PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42     $ slow rise, see below
xi3n  KICK_N KICK_P VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42     $ slow fall, see below
xi3p  KICK_N KICK_P VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58     $ fast rise: the NGATE kick
xi4n  PD_LATE KICK_N VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi4p  PD_LATE KICK_N VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* clamps
xcp   PGATE  PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58     $ holds PGATE within 12 mV of VDD while KICK_P rises
xcn   NGATE  PD     VSS    VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xcd   DEGEN  PD     VSS    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58     $ else the NGATE step pulls DEGEN to -0.16 V
xcc   CASC   PD_LATE VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcs   SINK   PD_LATE VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcb   BGATE  PD_LATE VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* The kick plates swing on PD release, fast, and are reset slowly while PD is
* asserted, so the clamps keep the core gates near their rails. KICK_P also
* holds PGATE low while VDD ramps with PD low. CASC, SINK and BGATE are
* released only after the kick, because the PGATE step pulls them below VSS.
xkp   KICK_P PGATE  sky130_fd_pr__cap_mim_m3_1  w=18  l=18    $ 650 fF, PGATE drops about 1 V on release
xkn   KICK_N NGATE  sky130_fd_pr__cap_mim_m3_1  w=8   l=8     $ 130 fF, NGATE rises about 0.4 V on release

.ends tp_ref
