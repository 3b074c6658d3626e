* ------------------------------------------------------------------------------
* tp_bridge.spice  H-bridge of 5 V switches
* ------------------------------------------------------------------------------

.subckt tp_bridge VDDH VSS E1 E2 M GP1 GP2 GN1 GN2

* top switches, gate low is on
xsp1         E1         GP1        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=80    l=0.5  ad=23.2   as=23.2   pd=160.6  ps=160.6
xsp2         E2         GP2        VDDH       VDDH  sky130_fd_pr__pfet_g5v0d10v5 w=80    l=0.5  ad=23.2   as=23.2   pd=160.6  ps=160.6

* bottom switches into the mirror, gate high (GNH) is on
* Saturated, a switch is the upper cascode of the output stack. At a 3.0 V
* load it runs in triode with M following E, so the width sets the compliance.
xsn1         E1         GN1        M          VSS   sky130_fd_pr__nfet_g5v0d10v5 w=80    l=0.5  ad=23.2   as=23.2   pd=160.6  ps=160.6  $ under 150 Ohm at VDDH 4.5 V, fast_hot
xsn2         E2         GN2        M          VSS   sky130_fd_pr__nfet_g5v0d10v5 w=80    l=0.5  ad=23.2   as=23.2   pd=160.6  ps=160.6  $ under 150 Ohm at VDDH 4.5 V, fast_hot

.ends tp_bridge
