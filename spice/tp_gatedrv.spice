* ------------------------------------------------------------------------------
* tp_gatedrv.spice  VDDH switch gate driver, fast or slow edges
* ------------------------------------------------------------------------------

.subckt tp_gatedrv VDDH VHIGH VSS IN OUT params: slow=0

* output stage sizes
.param width_n  = {slow ? 0.42 : 2}
.param length_n = {slow ? 20 : 0.5}
.param width_p  = {slow ? 0.42 : 4}
.param length_p = {slow ? 15 : 0.5}
.param width_s  = {slow ? 0.42 : 40}
.param length_s = {slow ? 20 : 0.5}

* first inverter
xm1p MID IN  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ under 1 ns into the output gates
xm1n MID IN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ under 1 ns into the output gates

* output stage
* Fast: 540 and 220 uA/um at 5 V, P twice N, so rise matches fall.
* Slow: long devices, the PMOS from GNH, so the 80 um bottom switch and its
* wire slew in 100-300 ns. The kit has no 0.42 um NMOS longer than 20 um at
* every corner, so three always-on devices lengthen the pull-down to 80 um.
* In the fast stage they are wide and short and add under 5% to the pull-down.
xm2p OUT MID VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w={width_p} l={length_p}
+ ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
xm2n OUT MID S1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w={width_n} l={length_n}
+ ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
xm2s1 S1 VDDH S2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w={width_s} l={length_s}
+ ad={0.29*width_s} as={0.29*width_s} pd={2*(width_s+0.29)} ps={2*(width_s+0.29)}
xm2s2 S2 VDDH S3  VSS  sky130_fd_pr__nfet_g5v0d10v5 w={width_s} l={length_s}
+ ad={0.29*width_s} as={0.29*width_s} pd={2*(width_s+0.29)} ps={2*(width_s+0.29)}
xm2s3 S3 VDDH VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w={width_s} l={length_s}
+ ad={0.29*width_s} as={0.29*width_s} pd={2*(width_s+0.29)} ps={2*(width_s+0.29)}

* hold clamp
* HOLD rises once IN is low and OUT has fallen below about 1 V, and then holds
* OUT at VSS through a strong device. The slow stage alone holds a bottom gate
* through about 100 kOhm, and a 5 V, 5 ns drain step through 100 fF lifted it
* by 0.84 V, near the switch threshold. With the clamp the lift is 0.09 V.
xm3a HOLD_P IN  VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, sets the threshold near Vtn
xm3b HOLD   OUT HOLD_P VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, sets the threshold near Vtn
xm3c HOLD   IN  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ releases the clamp within 1 ns of IN
xm3d HOLD   OUT VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ strong against the weak stack
xm4  OUT    HOLD VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ about 2 kOhm hold

.ends tp_gatedrv
