* ------------------------------------------------------------------------------
* tame_pulse.spice  Channel top level with estimated wire loads
* ------------------------------------------------------------------------------
* Control inputs are 1.8 V logic, high means on. SP1 and SP2 are the top
* switches, SN1 and SN2 the bottom ones. Not a listed cell: the decks include it.

.include tp_ref.spice
.include tp_dac.spice
.include tp_mirror.spice
.include tp_boost.spice
.include tp_bridge.spice
.include tp_lvlshift.spice
.include tp_gatedrv.spice
.include tp_drvbias.spice

.subckt tame_pulse VDD VDDH VSS E1 E2 PD EN D0 D1 D2 D3 D4 D5 RANGE SP1 SP2 SN1 SN2

* bias and DAC
xref    VDD VDDH VSS PD IREF_DAC IREF_BOOST                          tp_ref
xdac    VDD VSS PD IREF_DAC D0 D1 D2 D3 D4 D5 RANGE EN IDAC           tp_dac

* boosted mirror
xmirror VDD VSS EN IDAC VCI X XREF VG M                               tp_mirror
xboost  VDD VDDH VSS PD PDH EN IREF_BOOST XB XREFB VG VCI             tp_boost

* The booster's inputs reach X and XREF through short met1 wires drawn as
* kit resistors. They carry no DC, and the loop bench opens them for AC.
rw_x    X    XB    sky130_fd_pr__res_generic_m1 w=0.5 l=5
rw_xref XREF XREFB sky130_fd_pr__res_generic_m1 w=0.5 l=5

* power-down into the VDDH domain, forced on while VDD is absent
xls_pd  VDD VDDH VSS PD PDH PDH_B VSS LOST                            tp_lvlshift

* bottom-gate level and VDD loss detector
xdrvbias VDD VDDH VSS PDH_B GNH LOST                                  tp_drvbias

* top switches: gate low is on, fast matched edges, on while VDD is absent
xls_sp1 VDD VDDH VSS SP1 SP1_H SP1_HB VSS LOST                        tp_lvlshift
xls_sp2 VDD VDDH VSS SP2 SP2_H SP2_HB VSS LOST                        tp_lvlshift
xdr_sp1 VDDH VDDH VSS SP1_HB GP1                                      tp_gatedrv slow=0
xdr_sp2 VDDH VDDH VSS SP2_HB GP2                                      tp_gatedrv slow=0

* bottom switches: gate high (GNH) is on, slow edges, off while VDD is absent
xls_sn1 VDD VDDH VSS SN1 SN1_H SN1_HB LOST VSS                        tp_lvlshift
xls_sn2 VDD VDDH VSS SN2 SN2_H SN2_HB LOST VSS                        tp_lvlshift
xdr_sn1 VDDH GNH VSS SN1_H GN1                                        tp_gatedrv slow=1
xdr_sn2 VDDH GNH VSS SN2_H GN2                                        tp_gatedrv slow=1

* H-bridge
xbridge VDDH VSS E1 E2 M GP1 GP2 GN1 GN2                              tp_bridge

* estimated wire loads
* tp_mirror and tp_boost are extracted with their own wiring, so the nets
* that touch them keep only the wiring between blocks (about 0.1 fF/um of
* met2 on the expected run).
cw_iref_dac   IREF_DAC   VSS 20f
cw_iref_boost IREF_BOOST VSS 20f
cw_idac       IDAC       VSS 10f
cw_vci        VCI        VSS 5f
cw_x          X          VSS 5f
cw_xref       XREF       VSS 5f
cw_vg         VG         VSS 5f
cw_m          M          VSS 20f
cw_gp1        GP1        VSS 60f
cw_gp2        GP2        VSS 60f
cw_gn1        GN1        VSS 60f
cw_gn2        GN2        VSS 60f
cw_e1         E1         VSS 300f
cw_e2         E2         VSS 300f
cw_pdh        PDH        VSS 20f
cw_gnh        GNH        VSS 60f
cw_lost       LOST       VSS 60f

.ends tame_pulse
