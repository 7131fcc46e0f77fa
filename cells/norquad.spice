* norquad: cross-domain ESD clamp macro, top level. Hand-written; the decks include it.
* One CR detector, fed from the higher supply through the steering pair, fires two drivers,
* one per ground; they turn on four BigFETs, one for each supply-to-ground pair. Anti-parallel
* ground diodes join VSS1 and VSS2. Every leaf is drawn, and the decks simulate its extracted
* netlist (signoff/norquad.toml); the driver and the ground diodes are two leaves each, joined
* below.
*
* Rails: the kit's Rparasitic (follows the resistor corner, TC1 = 3.53e-3/K). Extraction gives
* capacitance only, so every strap that carries the clamp current is here: layer, length x
* width, squares x sheet resistance (TopMetal2 11, TopMetal1 18, Metal2-5 88 mohm/sq). The
* cells' own straps come from their scripts (layout/norquad_bigfet.tcl, layout/gnddiode.tcl),
* which print them. The buses from the pins to the cells are the legs that layout/norquad.tcl
* prints (the bus lines of build/magic/norquad.log), each a resistor and an inductor in
* series; tests/layout/rails.tcl holds them to that printout.
*
* Substrate (design review DR-8): VSS1 taps the common p-substrate. M12, M22, drv2's NMOS and
* the ground diode with its body on VSS2 sit in one isolated p-well on VSS2 over nBuLay, ringed
* by an n-well: the kit's isolbox (iso p-well, n-well, substrate), 313.5 x 115.1 um, the
* rectangle with the drawn nBuLay's area (36,076 um2) and edge (857 um) that
* layout/norquad.tcl prints. The ring and nBuLay are on VDD2, the isolated domain's own
* supply, not on VOR: the p-well to nBuLay junction is about 1 fF/um2, and on VOR it held VOR
* 2.8 V below a 200 ps edge (design notes). VDD2 >= VSS2 in every stress and when powered, so
* the junction stays off. The ring is tapped from M22's drain plate.

.subckt norquad VDD1 VSS1 VDD2 VSS2
* Buses. Each supply is a TopMetal2 sheet over its column (VDD1 west, VDD2 east), and each
* ground a TopMetal1 band along the channel between the rows: VSS2 from its pin on the west
* edge past M12 and M22, VSS1 from its pin on the east edge past M21 and M11. A cross path's
* two legs run one over the other (mu0 h l / w); every other leg is a bar alone (its partial
* self-inductance), which overstates its loop.

* VDD1 sheet: to M12, down to M11, up to the steering pair
XRA12 VDD1 a12 Rparasitic R=0.0198
LA12 a12 d12b 12.5p
XRA11 VDD1 a11 Rparasitic R=0.0115
LA11 a11 d11b 36.4p
XRAS1 VDD1 as1 Rparasitic R=0.0160
LAS1 as1 vdd1b 62.6p

* VDD2 sheet: to M21, up to M22, up to the steering pair
XRA21 VDD2 a21 Rparasitic R=0.0207
LA21 a21 d21b 13.0p
XRA22 VDD2 a22 Rparasitic R=0.0116
LA22 a22 d22b 38.9p
XRAS2 VDD2 as2 Rparasitic R=0.0250
LAS2 as2 vdd2b 125.7p

* VSS2 band: to M12 (and the VSS1 diode's VSS2 plate), on to the riser up the column gap
* (drv2, detector), on to M22 (and the VSS2 diode)
XRB12 VSS2 b12 Rparasitic R=0.0358
LB12 b12 s12b 13.7p
XRB2G s12b b2g Rparasitic R=0.0514
LB2G b2g vss2b 39.1p
XRB22 vss2b b22 Rparasitic R=0.0812
LB22 b22 s22b 35.3p

* VSS1 band: to M21 (and the VSS2 diode's VSS1 plate), on to the column gap, on to M11 (and
* the VSS1 diode), on to the column up the west edge (drv1, steering ring, detector)
XRB21 VSS1 b21 Rparasitic R=0.0401
LB21 b21 s21b 15.4p
XRB1G s21b b1g Rparasitic R=0.0455
LB1G b1g vss1g 33.5p
XRB11 vss1g b11 Rparasitic R=0.0876
LB11 b11 s11b 42.2p
XRB1W s11b b1w Rparasitic R=0.0828
LB1W b1w vss1b 34.0p

* supply-OR, detector and the two drivers. The steering pair's straps carry the drivers' gate
* charge, 0.54 A at 262 ps into VDD1 (vftlp_cross, tt), so they are here as the macro draws
* them (layout/norquad.tcl, layout/norquad_steer.tcl). Each of the pair's three Metal3-Metal5
* columns (88 / 3 = 29.3 mohm/sq) lies under TopVia1 along its whole length. The VDDx columns
* are fed from TopVia2 beside them and carry no current lengthwise, so the bands and the via
* arrays are left; the VOR column shares the run down to the drivers with the TopMetal1 over
* it (below). Vias at the kit technology LEF's 4.0 ohm a TopVia1 cut and 2.2 ohm a TopVia2
* cut, the cuts counted from the drawn regions (TopVia1 0.42 um on a 0.84 um pitch, 0.1 um
* in; TopVia2 0.9 um on 1.96 um, 0.5 um in). A band fed from one end counts R/3.
* VDD1, 36 mohm: TopVia2 3 x 55 cuts (13.3) beside the column, the TopMetal1 plate 11.9 um
* across to the column over 109.3 um, 0.11 sq (2.0), TopVia1 7 x 130 cuts (4.4), and the three
* VDD1 bands in parallel, R/3 of 5.04, 3.81 and 7.40 sq = 0.56 sq (16.4)
* VDD2, 32 mohm: TopVia2 5 x 51 cuts (8.6), the plate 14.4 um across over 100.3 um, 0.14 sq
* (2.6), TopVia1 7 x 120 cuts (4.8), the bands as VDD1's (16.4)
* VOR, 22 mohm: only the zapped side's half of the pair conducts, so the current comes over
* that side's halves of the two VOR bands, R/3 of 3.86 sq each in parallel = 0.64 sq (18.9),
* and TopVia1 11 x 131 cuts (2.8)
XRSV1 vdd1b vdd1_s Rparasitic R=0.036
XRSV2 vdd2b vdd2_s Rparasitic R=0.032
XRSVO vor_s vor Rparasitic R=0.022
xsteer vdd1_s vdd2_s vor_s vss1b norquad_steer
xdet   vor trig vss1b vss2b norquad_detector

* VOR on TopMetal1 from the centre column to the drivers. TopVia1 lands along each PMOS
* half's whole VOR band, so the band carries no current lengthwise.
* Down the column to the 22.4 um strip, 55 mohm: TopMetal1 10.7 um wide with the column under
* it, 18 and 29.3 mohm/sq in parallel = 11.2 mohm/sq; the whole current over the 40.6 um from
* the lower VOR band's centre to the cell's edge (3.80 sq, 42.3) and 1 um of TopMetal1 alone
* (1.7), the upper band's half over the 42.4 um between the bands' centres (3.96 sq, counted
* a quarter, 11.0)
* drv1, 19 mohm: its band lies under the strip from 87.2 um west of the column to 25.6 um
* east, each arm R/3 and weighted by its share of the current squared (0.60 and 0.05):
* (0.60 x 3.89 + 0.05 x 1.14) / 3 = 0.80 sq (14.3), and TopVia1 7 x 134 cuts (4.3)
* drv2, 75 mohm: 51.6 um of the strip to the near end of its band (2.30 sq) and R/3 along
* the band's 112.8 um (1.68 sq), 3.98 sq (71.7), and TopVia1 10 x 134 cuts (3.0)
XRVC vor vor_t Rparasitic R=0.055
XRVD1 vor_t vor1 Rparasitic R=0.019
XRVD2 vor_t vor2 Rparasitic R=0.075
xdrv1  vor1 trig g1 vss1b norquad_driver
xdrv2  vor2 trig g2 vss2b norquad_driver_spaced

* BigFET drain, 7.5 mohm: in the cell, Metal3+Metal4 bands 17.4 x 15.6 um = 1.12 sq at
* 44 mohm/sq, 8 in parallel (6.2); the sheet lands on the TopMetal1 plate through TopVia2 over
* its whole area, 4 strips of 10 x 42 cuts at 2.2 ohm (1.3), so the plate carries current only
* to the nearest island
* BigFET source, 12.5 mohm: in the cell, Metal5 28 x 109 um = 0.26 sq (22.5) carrying the far
* row's half of the current (11.3), and across the TopMetal1 bar 7 x 109 um = 0.06 sq (1.2),
* which is part of its ground band
XRD11 d11b d11 Rparasitic R=0.0075
XRS11 s11 s11b Rparasitic R=0.0125
xm11 d11 g1 s11 norquad_bigfet
XRD21 d21b d21 Rparasitic R=0.0075
XRS21 s21 s21b Rparasitic R=0.0125
xm21 d21 g1 s21 norquad_bigfet
XRD12 d12b d12 Rparasitic R=0.0075
XRS12 s12 s12b Rparasitic R=0.0125
xm12 d12 g2 s12 norquad_bigfet
XRD22 d22b d22 Rparasitic R=0.0075
XRS22 s22 s22b Rparasitic R=0.0125
xm22 d22 g2 s22 norquad_bigfet

* ground diodes in the channel: the VSS1-bodied one on M11's bar and bridged to M12's, the
* VSS2-bodied one on M22's bar and bridged to M21's
xgd1 s11b s12b norquad_gnddiode_1
xgd2 s21b s22b norquad_gnddiode_2

* VSS2 isolated p-well: iso p-well, n-well ring and nBuLay on VDD2, substrate
xiso vss2b d22b vss1g isolbox w=313.5u l=115.1u
.ends norquad

* Ground diodes as drawn: the VSS1-bodied leaf in the substrate, the VSS2-bodied leaf in the
* isolated p-well. Straps from layout/gnddiode.tcl, which prints them. Source side 25 mohm:
* Metal5 0.54 sq at 88 mohm/sq carrying the far row's half (24) and across the TopMetal1 bar
* 0.08 sq (1.4). Drain side 6.3 mohm: Metal3+Metal4 bands 0.36 sq at 44 mohm/sq, 8 in
* parallel (2.0), TopMetal1 0.21 sq (3.8) and the eight 8 um bridges across the 1.84 um to the
* next row's bar (0.5). norquad_gnddiode holds both, for the model's fit.
.subckt norquad_gnddiode_1 VSS1 VSS2
XRGS1 VSS1 gs1 Rparasitic R=0.025
XRGD1 gd1 VSS2 Rparasitic R=0.0063
xgd1 gs1 gd1 norquad_gnddiode_vss1
.ends norquad_gnddiode_1

.subckt norquad_gnddiode_2 VSS1 VSS2
XRGD2 VSS1 gd2 Rparasitic R=0.0063
XRGS2 gs2 VSS2 Rparasitic R=0.025
xgd2 gd2 gs2 norquad_gnddiode_vss2
.ends norquad_gnddiode_2

.subckt norquad_gnddiode VSS1 VSS2
x1 VSS1 VSS2 norquad_gnddiode_1
x2 VSS1 VSS2 norquad_gnddiode_2
.ends norquad_gnddiode

* Gate driver from its two drawn halves, joined at N1 and OUT: the NMOS half on VSS (in the
* isolated p-well for drv2), the PMOS half in its own n-well on VOR. The macro's TopMetal1
* lands on the PMOS half's VOR band along its whole length, and the NMOS half takes VOR from
* it at their common edge.
.subckt norquad_driver VOR IN OUT VSS
xn VOR IN n1 OUT VSS norquad_driver_nmos
xp VOR IN n1 OUT norquad_driver_pmos
.ends norquad_driver

* drv2 as drawn in the macro: its PMOS half lifted 3.52 um off the NMOS half, so that the
* isolated p-well's ring fits between them, and IN, N1, OUT and VOR carried across on the
* straps that layout/norquad.tcl prints (0.2 um into each half, 3.92 um long): IN Metal2
* 23.4 um wide, 14.7 mohm; N1 Metal2 10.38 um and Metal4 24.0 um wide, 33.2 and 14.4 mohm in
* parallel, 10.0 mohm; OUT Metal4 2.9 um wide, 119.0 mohm; VOR Metal5 8.84 um wide, 39.0 mohm.
* The straps' own capacitance, a few fF, is left out. VOR comes from the TopMetal1 over the
* PMOS half, so the NMOS half takes it through the VOR strap from the PMOS half's column.
.subckt norquad_driver_spaced VOR IN OUT VSS
xn vor_n IN n1 OUT VSS norquad_driver_nmos
XRJIN IN in_p Rparasitic R=0.0147
XRJN1 n1 n1_p Rparasitic R=0.0100
XRJOUT OUT out_p Rparasitic R=0.1190
XRJVOR VOR vor_n Rparasitic R=0.0390
xp VOR in_p n1_p out_p norquad_driver_pmos
.ends norquad_driver_spaced
