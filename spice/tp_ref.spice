* ------------------------------------------------------------------------------
* tp_ref.spice  Delta-VGS/R current reference with continuous start-up
* ------------------------------------------------------------------------------

.subckt tp_ref VDD VDDH VSS PD IREF_DAC IREF_BOOST

* Every device is g5v0d10v5. In power-down PGATE rests at VDD and the other
* bias nodes at VSS, and the edges that release them push them tens of
* millivolts past the rails, which a 1.8 V device cannot take at VDD 1.98 V.

* ------------------------------------------------------------------------------
* Core, 2.8 uA a branch
* ------------------------------------------------------------------------------

* PMOS mirror
xp1a  NGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=64    l=4     ad=18.56   as=18.56   pd=128.58 ps=128.58  $ 256 um2 a unit, the mirror error enters the core current
xp1b  NGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=64    l=4     ad=18.56   as=18.56   pd=128.58 ps=128.58
xp2a  PGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=64    l=4     ad=18.56   as=18.56   pd=128.58 ps=128.58  $ W/L 16 leaves PGATE 0.5 V above VSS at slow_cold
xp2b  PGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=64    l=4     ad=18.56   as=18.56   pd=128.58 ps=128.58

* NMOS pair, 1 to 8
xn1   NGATE      NGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58   $ W 44 keeps the thick device near weak inversion at 2.8 uA
xn2a  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58   $ eight units of xn1, 79 mV delta-VGS
xn2b  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xn2c  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xn2d  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xn2e  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xn2f  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xn2g  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xn2h  PGATE      NGATE  DEGEN  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58

* degeneration, 27.5 kOhm
* N-diffusion spreads 10% over the resistor corners against 15% for res_high_po,
* and its temperature coefficient of 1400 ppm/K takes out part of the PTAT rise.
xr1   DEGEN      R1     VSS     sky130_fd_pr__res_generic_nd  w=4  l=232  $ W 4 keeps the diffusion width corner under 1%, length trimmed for 98 uA at code 63
xr2   R1         R2     VSS     sky130_fd_pr__res_generic_nd  w=4  l=232
xr3   R2         R3     VSS     sky130_fd_pr__res_generic_nd  w=4  l=232
xr4   R3         VSS    VSS     sky130_fd_pr__res_generic_nd  w=4  l=232

* ------------------------------------------------------------------------------
* DAC sink, 11.2 uA
* ------------------------------------------------------------------------------

xs1   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58   $ four units of xn1
xs2   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xs3   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58
xs4   SINK       NGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=44    l=4     ad=12.76   as=12.76   pd=88.58  ps=88.58

* The sink is cascoded because the DAC bias line moves by 0.2 V between the
* ranges, and the weak-inversion sink alone would shift the range ratio by 3%.
xnc   IREF_DAC   CASC   SINK   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=20    l=0.5   ad=5.8     as=5.8     pd=40.58  ps=40.58   $ holds SINK at 0.17 to 0.26 V
xp4   CASC       PGATE  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=12    l=4     ad=3.48    as=3.48    pd=24.58  ps=24.58   $ 0.25 uA into xnd
xnd   CASC       CASC   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=6     ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ W/L 0.07 puts CASC 0.2 V above the VGS of xnc

* ------------------------------------------------------------------------------
* Booster sink, 2.0 uA
* ------------------------------------------------------------------------------

xp3   BGATE      PGATE  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=21.6  l=4     ad=6.264   as=6.264   pd=43.78  ps=43.78   $ 0.5 uA into xb0
xb0   BGATE      BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58    $ gm/ID 13
xb1   IREF_BOOST BGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4     l=4     ad=1.16    as=1.16    pd=8.58   ps=8.58    $ drain on a VDDH node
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
xi1n  PD_N       PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ minimum size, it drives only xcp
xi1p  PD_N       PD     VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xsu2  SU         VSS    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=4     ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ 0.7 to 2.1 uA while awake
xsu1  DET        PD     SU     VDD  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58    $ on the DET side, so the channel of xsu2 stays formed in power-down
xdet  DET        NGATE  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=22    l=1     ad=6.38    as=6.38    pd=44.58  ps=44.58   $ twice the W/L of xn1 at an eighth of its area
xdpd  DET        PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xst   PGATE      DET    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=3     ad=0.29    as=0.29    pd=2.58   ps=2.58    $ weak, so PGATE falls slowly, and its gate steadies DET

* clamps
xcp   PGATE      PD_N   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58    $ minimum L, fast release at wake
xcn   NGATE      PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42    $ weak, a fast NGATE fall pulls DEGEN and SINK below VSS
xcd   DEGEN      PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58    $ else the NGATE step pulls DEGEN below VSS
xcc   CASC       PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58
xcs   SINK       PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58
xcb   BGATE      PD     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58

.ends tp_ref
