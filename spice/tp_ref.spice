* ------------------------------------------------------------------------------
* tp_ref.spice  Delta-VGS/R current reference with capacitive start-up
* ------------------------------------------------------------------------------

.subckt tp_ref VDD VDDH VSS PD IREF_DAC IREF_BOOST

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* PMOS mirror, two units a side
xp1a NG   PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ gm/ID 13, L 4 for supply rejection
xp1b NG   PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2a PG   PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b PG   PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair, ratio 1 to 8
xn1  NG   NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ gm/ID 21, near weak inversion
xn2a PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2e PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2f PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2g PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2h PG   NG RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, 4 x 20 um of res_high_po
xr1  RS   R1 VSS sky130_fd_pr__res_high_po w=0.69 l=RLEN
xr2  R1   R2 VSS sky130_fd_pr__res_high_po w=0.69 l=RLEN
xr3  R2   R3 VSS sky130_fd_pr__res_high_po w=0.69 l=RLEN
xr4  R3  VSS VSS sky130_fd_pr__res_high_po w=0.69 l=RLEN

.ends tp_ref
