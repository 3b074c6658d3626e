* ------------------------------------------------------------------------------
* tp_dac.spice  Six-bit binary PMOS current DAC with range branch
* ------------------------------------------------------------------------------

.subckt tp_dac VDD VSS PD IREF_DAC D0 D1 D2 D3 D4 D5 RANGE EN IDAC

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

* Every gate here is thick oxide. At fast_hot VDD is the 1.98 V limit, so a
* 1.8 V gate with a rail on one side fails on the smallest kick past the
* other: the kit buffers' own edges, the switch charge on the select lines.

* inverters
xi1n    PD_N     PD        VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xi1p    PD_N     PD        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xi2n    EN_N     EN        VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xi2p    EN_N     EN        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1

* ENABLE = EN and not PD
xe1n    ENABLE   EN_N      VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xe2n    ENABLE   PD        VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xe1p    ENABLE_M EN_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=2.52  l=0.5   ad=0.7308  as=0.7308  pd=5.62   ps=5.62
xe2p    ENABLE   PD        ENABLE_M VDD      sky130_fd_pr__pfet_g5v0d10v5  w=2.52  l=0.5   ad=0.7308  as=0.7308  pd=5.62   ps=5.62

* LOW = not RANGE or PD
xl1n    LOW      RANGE     LOW_M    VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xl2n    LOW_M    PD_N      VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xl1p    LOW      RANGE     VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xl2p    LOW      PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1

* bit selects, active low: SEL_N<k> = not (D<k> and ENABLE)
xg0an   SEL_N0   D0        SEL_M0   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg0bn   SEL_M0   ENABLE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg0ap   SEL_N0   D0        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg0bp   SEL_N0   ENABLE    VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg1an   SEL_N1   D1        SEL_M1   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg1bn   SEL_M1   ENABLE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg1ap   SEL_N1   D1        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg1bp   SEL_N1   ENABLE    VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg2an   SEL_N2   D2        SEL_M2   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg2bn   SEL_M2   ENABLE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg2ap   SEL_N2   D2        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg2bp   SEL_N2   ENABLE    VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg3an   SEL_N3   D3        SEL_M3   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg3bn   SEL_M3   ENABLE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg3ap   SEL_N3   D3        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg3bp   SEL_N3   ENABLE    VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg4an   SEL_N4   D4        SEL_M4   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg4bn   SEL_M4   ENABLE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg4ap   SEL_N4   D4        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg4bp   SEL_N4   ENABLE    VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg5an   SEL_N5   D5        SEL_M5   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg5bn   SEL_M5   ENABLE    VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xg5ap   SEL_N5   D5        VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94
xg5bp   SEL_N5   ENABLE    VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.68  l=0.5   ad=0.4872  as=0.4872  pd=3.94   ps=3.94

* ------------------------------------------------------------------------------
* Bias diode
* ------------------------------------------------------------------------------

* Seven units carry IREF_DAC on the high range. LOW adds 63 more, so the
* unit current falls tenfold by matching alone. The diode switches are
* NMOS because the bias line sits only 0.3 to 0.9 V above VSS. They stay on
* in power-down, so their drains follow the bias line to VDD in place of
* floating 0.3 V above it, and they carry no current once it is parked.
* The clamp is weak, so the units turn off over about 1 us and give their
* channel charge back to VDD.
xclamp  IREF_DAC PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ 1 us to park the bias line

* base group
xdb0    BASE0    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38     $ one DAC unit
xsb0    BASE0    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58     $ thick oxide, 1.2 V of gate drive above the bias line
xdb1    BASE1    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsb1    BASE1    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdb2    BASE2    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsb2    BASE2    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdb3    BASE3    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsb3    BASE3    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdb4    BASE4    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsb4    BASE4    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdb5    BASE5    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsb5    BASE5    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdb6    BASE6    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsb6    BASE6    VDD       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58

* low-range group
xdl0    LOW0     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl0    LOW0     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl1    LOW1     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl1    LOW1     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl2    LOW2     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl2    LOW2     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl3    LOW3     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl3    LOW3     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl4    LOW4     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl4    LOW4     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl5    LOW5     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl5    LOW5     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl6    LOW6     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl6    LOW6     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl7    LOW7     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl7    LOW7     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl8    LOW8     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl8    LOW8     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl9    LOW9     IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl9    LOW9     LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl10   LOW10    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl10   LOW10    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl11   LOW11    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl11   LOW11    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl12   LOW12    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl12   LOW12    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl13   LOW13    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl13   LOW13    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl14   LOW14    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl14   LOW14    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl15   LOW15    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl15   LOW15    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl16   LOW16    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl16   LOW16    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl17   LOW17    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl17   LOW17    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl18   LOW18    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl18   LOW18    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl19   LOW19    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl19   LOW19    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl20   LOW20    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl20   LOW20    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl21   LOW21    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl21   LOW21    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl22   LOW22    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl22   LOW22    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl23   LOW23    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl23   LOW23    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl24   LOW24    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl24   LOW24    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl25   LOW25    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl25   LOW25    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl26   LOW26    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl26   LOW26    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl27   LOW27    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl27   LOW27    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl28   LOW28    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl28   LOW28    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl29   LOW29    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl29   LOW29    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl30   LOW30    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl30   LOW30    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl31   LOW31    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl31   LOW31    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl32   LOW32    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl32   LOW32    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl33   LOW33    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl33   LOW33    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl34   LOW34    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl34   LOW34    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl35   LOW35    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl35   LOW35    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl36   LOW36    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl36   LOW36    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl37   LOW37    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl37   LOW37    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl38   LOW38    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl38   LOW38    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl39   LOW39    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl39   LOW39    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl40   LOW40    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl40   LOW40    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl41   LOW41    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl41   LOW41    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl42   LOW42    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl42   LOW42    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl43   LOW43    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl43   LOW43    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl44   LOW44    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl44   LOW44    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl45   LOW45    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl45   LOW45    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl46   LOW46    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl46   LOW46    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl47   LOW47    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl47   LOW47    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl48   LOW48    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl48   LOW48    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl49   LOW49    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl49   LOW49    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl50   LOW50    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl50   LOW50    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl51   LOW51    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl51   LOW51    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl52   LOW52    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl52   LOW52    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl53   LOW53    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl53   LOW53    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl54   LOW54    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl54   LOW54    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl55   LOW55    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl55   LOW55    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl56   LOW56    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl56   LOW56    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl57   LOW57    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl57   LOW57    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl58   LOW58    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl58   LOW58    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl59   LOW59    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl59   LOW59    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl60   LOW60    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl60   LOW60    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl61   LOW61    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl61   LOW61    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58
xdl62   LOW62    IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xsl62   LOW62    LOW       IREF_DAC VSS      sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* IDAC park
* ------------------------------------------------------------------------------

* While EN is low and the channel is awake, one unit of the present range
* holds the mirror gate at its level for code 1, so the smallest codes start
* from a charged gate and both phases start from the same state. More units
* park it higher, and code 1 then settles from above more slowly than it
* charges from one unit. In power-down IDAC goes to VSS.

* PARK_N = not (EN_N and PD_N)
xpa1n   PARK_N   EN_N     PARK_M   VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xpa2n   PARK_M   PD_N     VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26   ps=2.26
xpa1p   PARK_N   EN_N     VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1
xpa2p   PARK_N   PD_N     VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=1.26  l=0.5   ad=0.3654  as=0.3654  pd=3.1    ps=3.1

xkp     UP       PD_N     VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xup     UP       IREF_DAC VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38     $ one DAC unit
xwp     IDAC     PARK_N   UP       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xpdi    IDAC     PD       VSS      VSS      sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Current units
* ------------------------------------------------------------------------------

* Every unit has its own switch, so all units see the same drain voltage.
* The keepers hold each bit's drain node at VDD in power-down, because the
* units turning off would otherwise lift the floating node 0.3 V above VDD.
* bit 0
xk0     U0       PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42     $ keeper, off while PD is low
xu0_0   U0       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38     $ 8.64 um2 for 1.6% unit spread at 0.22 V overdrive, 1.59 uA
xw0_0   IDAC     SEL_N0    U0       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58     $ thick oxide, U falls 1 V as the bit turns on

* bit 1
xk1     U1       PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xu1_0   U1       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw1_0   IDAC     SEL_N1    U1       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu1_1   U1       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw1_1   IDAC     SEL_N1    U1       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58

* bit 2
xk2     U2       PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xu2_0   U2       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw2_0   IDAC     SEL_N2    U2       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu2_1   U2       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw2_1   IDAC     SEL_N2    U2       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu2_2   U2       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw2_2   IDAC     SEL_N2    U2       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu2_3   U2       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw2_3   IDAC     SEL_N2    U2       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58

* bit 3
xk3     U3       PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xu3_0   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_0   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_1   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_1   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_2   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_2   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_3   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_3   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_4   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_4   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_5   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_5   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_6   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_6   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu3_7   U3       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw3_7   IDAC     SEL_N3    U3       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58

* bit 4
xk4     U4       PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xu4_0   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_0   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_1   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_1   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_2   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_2   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_3   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_3   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_4   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_4   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_5   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_5   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_6   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_6   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_7   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_7   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_8   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_8   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_9   U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_9   IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_10  U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_10  IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_11  U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_11  IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_12  U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_12  IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_13  U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_13  IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_14  U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_14  IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu4_15  U4       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw4_15  IDAC     SEL_N4    U4       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58

* bit 5
xk5     U5       PD_N      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xu5_0   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_0   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_1   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_1   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_2   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_2   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_3   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_3   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_4   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_4   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_5   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_5   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_6   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_6   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_7   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_7   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_8   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_8   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_9   U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_9   IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_10  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_10  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_11  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_11  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_12  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_12  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_13  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_13  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_14  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_14  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_15  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_15  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_16  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_16  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_17  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_17  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_18  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_18  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_19  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_19  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_20  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_20  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_21  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_21  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_22  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_22  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_23  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_23  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_24  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_24  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_25  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_25  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_26  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_26  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_27  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_27  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_28  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_28  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_29  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_29  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_30  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_30  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58
xu5_31  U5       IREF_DAC  VDD      VDD      sky130_fd_pr__pfet_01v8       w=2.4   l=3.6   ad=0.696   as=0.696   pd=5.38   ps=5.38
xw5_31  IDAC     SEL_N5    U5       VDD      sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5   ad=1.16    as=1.16    pd=8.58   ps=8.58

.ends tp_dac
