* ------------------------------------------------------------------------------
* tp_ref.spice  Delta-VGS/R current reference with continuous start-up
* ------------------------------------------------------------------------------

.subckt tp_ref VDD VDDH VSS PD IREF_DAC IREF_BOOST

* ------------------------------------------------------------------------------
* Core, 2.8 uA a branch
* ------------------------------------------------------------------------------

* PMOS mirror
xp1a  NGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8       w=8     l=8     ad=2.32    as=2.32    pd=16.58  ps=16.58  $ 64 um2 a unit, the mirror error enters the core current
xp1b  NGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8       w=8     l=8     ad=2.32    as=2.32    pd=16.58  ps=16.58
xp2a  PGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8       w=8     l=8     ad=2.32    as=2.32    pd=16.58  ps=16.58
xp2b  PGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8       w=8     l=8     ad=2.32    as=2.32    pd=16.58  ps=16.58

* NMOS pair, 1 to 8
xn1   NGATE      NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58  $ weak inversion at 2.8 uA, L 4 against DIBL
xn2a  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58  $ eight units of xn1, 75 mV delta-VGS
xn2b  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xn2c  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xn2d  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xn2e  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xn2f  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xn2g  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xn2h  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58

* degeneration, 26 kOhm
* N-diffusion spreads 10% over the resistor corners against 15% for res_high_po,
* and its temperature coefficient of 1400 ppm/K takes out part of the PTAT rise.
xr1   DEGEN      R1     VSS     sky130_fd_pr__res_generic_nd  w=4  l=219    $ W 4 keeps the diffusion width corner under 1%, length trimmed for 98 uA at code 63
xr2   R1         R2     VSS     sky130_fd_pr__res_generic_nd  w=4  l=219
xr3   R2         R3     VSS     sky130_fd_pr__res_generic_nd  w=4  l=219
xr4   R3         VSS    VSS     sky130_fd_pr__res_generic_nd  w=4  l=219

* ------------------------------------------------------------------------------
* DAC sink, 11.2 uA
* ------------------------------------------------------------------------------

xs1   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58  $ four units of xn1
xs2   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xs3   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58
xs4   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8       w=22    l=4     ad=6.38    as=6.38    pd=44.58  ps=44.58

* The sink is cascoded because the DAC bias line moves by 0.2 V between the
* ranges, and the weak-inversion sink alone would shift the range ratio by 3%.
xnc   IREF_DAC   CASC   SINK   VSS  sky130_fd_pr__nfet_01v8       w=20    l=0.5   ad=5.8     as=5.8     pd=40.58  ps=40.58  $ gm/ID 20, holds SINK near 0.2 V
xp4   CASC       PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.42  l=2.4   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ 0.25 uA, small gate to limit the PGATE step into CASC
xnd   CASC       CASC   VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=6     ad=0.1218  as=0.1218  pd=1.42   ps=1.42  $ W/L 0.07 puts CASC 0.2 V above the VGS of xnc

* ------------------------------------------------------------------------------
* Booster sink, 2.0 uA
* ------------------------------------------------------------------------------

xp3   BGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_01v8       w=1     l=5.4   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ 0.5 uA into xb0
xb0   BGATE      BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58  $ gm/ID 13, thick oxide to match xb1 to xb4
xb1   IREF_BOOST BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58  $ drain on a VDDH node
xb2   IREF_BOOST BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58
xb3   IREF_BOOST BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58
xb4   IREF_BOOST BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Start-up and power-down
* ------------------------------------------------------------------------------

* The start-up acts on levels, not on edges, so the core restarts after a
* supply dip without a PD cycle. While NGATE is low, xsu2 pulls DET high and
* xst pulls PGATE down. Once the core runs, xdet sinks several times the xsu2
* current and DET rests near VSS.
xi1n  PD_N       PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ thick oxide, the fast PD edge lifts PD_N above VDD
xi1p  PD_N       PD     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xsu2  SU         VSS    VDD    VDD  sky130_fd_pr__pfet_01v8       w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ 0.8 to 2.2 uA while awake
xsu1  DET        PD     SU     VDD  sky130_fd_pr__pfet_01v8       w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ on the DET side, so the channel of xsu2 stays formed in power-down
xdet  DET        NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8       w=11    l=1     ad=3.19    as=3.19    pd=22.58  ps=22.58  $ twice the W/L of xn1 at an eighth of its area
xdpd  DET        PD     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xst   PGATE      DET    VSS    VSS  sky130_fd_pr__nfet_01v8       w=1     l=8     ad=0.29    as=0.29    pd=2.58   ps=2.58   $ weak, so PGATE falls slowly, and its gate steadies DET

* clamps
xcp   PGATE      PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8       w=4     l=0.3   ad=1.16    as=1.16    pd=8.58   ps=8.58
xcn   NGATE      PD     VSS    VSS  sky130_fd_pr__nfet_01v8       w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak, a fast NGATE fall pulls DEGEN and SINK below VSS
xcd   DEGEN      PD     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58  $ else the NGATE step pulls DEGEN below VSS
xcc   CASC       PD     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xcs   SINK       PD     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xcb   BGATE      PD     VSS    VSS  sky130_fd_pr__nfet_01v8       w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

.ends tp_ref
