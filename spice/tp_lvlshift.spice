* ------------------------------------------------------------------------------
* tp_lvlshift.spice  Cross-coupled 1.8 V to VDDH level shifter
* ------------------------------------------------------------------------------

.subckt tp_lvlshift VDD VDDH VSS IN OUT OUTB CLR SET

* input inverters, VDD domain
* Every device on IN, INB and IN_BUF is thick oxide. The 5 V edges of OUT and
* OUTB couple back through the pull-down overlaps and kick INB and IN_BUF past
* the rails. IN carries only the small first gate, so the kit buffer's 1.8 V
* devices are kept out of the kick.
xmip  INB    IN     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.5  l=0.5 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ small load on the kit buffer, P three times N
xmin  INB    IN     VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ small load on the kit buffer
xmbp  IN_BUF INB    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ drives the 6 um xmnb gate, P three times N
xmbn  IN_BUF INB    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the 6 um xmnb gate

* pull-downs, gate swing VDD only
xmno  OUT    INB    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 78 uA/um at 1.62 V, 20x the stacked pull-up
xmnb  OUTB   IN_BUF VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ flips down to VDD 1.3 V, slow N fast P, 0 C

* cross-coupled loads
* With VDD absent the latch must power up with OUT low. The OUT pull-up is a
* stacked long pair and the OUTB pull-up a short device, and the keeper pulls
* OUT down once OUTB rises, so OUTB wins the race as VDDH ramps.
xmpa MIDA OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stacked L 4, least current into OUT
xmpo OUT  OUTB MIDA VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stacked L 4, least current into OUT
xmpb OUTB OUT  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ short L leads the power-up race, 0.8 lets 1.3 V flip

* keeper
xmk  OUT  OUTB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off once xmnb pulls OUTB down

* VDDH-level forcing while VDD is absent, the unused one tied to VSS
xmc  OUT  CLR  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ overpowers the stacked OUT pull-up
xms  OUTB SET  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ overpowers the 0.42/0.8 OUTB pull-up

.ends tp_lvlshift
