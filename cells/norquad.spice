* norquad: cross-domain ESD clamp macro, top level. Hand-written; the decks include it.
* One CR detector, fed from the higher supply through the steering pair, fires two drivers,
* one per ground; they turn on four BigFETs, one for each supply-to-ground pair. Anti-parallel
* ground diodes join VSS1 and VSS2. The leaf cells come from their xschem schematics.
*
* Rails: the kit's Rparasitic (follows the resistor corner, TC1 = 3.53e-3/K). Each value is a
* metal estimate until the cells are drawn: layer, length x width, squares x sheet resistance
* (TopMetal2 11, TopMetal1 18 mohm/sq). Pad stem + drain strap + source strap + ground stem
* = 33 + 20 + 20 + 33 = 106 mohm for each clamp path at 27 C (budget 230 mohm).
*
* Substrate (design review DR-8): VSS1 taps the common p-substrate. M12, M22, drv2's NMOS and
* the ground diode with its body on VSS2 sit in one isolated p-well on VSS2 over nBuLay, ringed
* by an n-well: the kit's isolbox (iso p-well, n-well, substrate), sized 160 x 150 um. The ring
* and nBuLay are on VDD2, the isolated domain's own supply, not on VOR: the p-well to nBuLay
* junction is about 1 fF/um2 (22 pF here), and on VOR it held VOR 2.8 V below a 200 ps edge
* (design notes). VDD2 >= VSS2 in every stress and when powered, so the junction stays off.

.subckt norquad VDD1 VSS1 VDD2 VSS2
* pad stems, TopMetal2 60 x 20 um = 3 sq: 33 mohm each
XRP1 VDD1 vdd1b Rparasitic R=0.033
XRP2 VDD2 vdd2b Rparasitic R=0.033
XRG1 VSS1 vss1b Rparasitic R=0.033
XRG2 VSS2 vss2b Rparasitic R=0.033

* supply-OR, detector and the two drivers (low current: on the buses directly)
xsteer vdd1b vdd2b vor norquad_steer
xdet   vor trig vss1b vss2b norquad_detector
xdrv1  vor trig g1 vss1b norquad_driver
xdrv2  vor trig g2 vss2b norquad_driver

* BigFET straps, TopMetal1 90 x 80 um = 1.1 sq: 20 mohm each, drain and source
XRD11 vdd1b d11 Rparasitic R=0.020
XRS11 s11 vss1b Rparasitic R=0.020
xm11 d11 g1 s11 norquad_bigfet
XRD21 vdd2b d21 Rparasitic R=0.020
XRS21 s21 vss1b Rparasitic R=0.020
xm21 d21 g1 s21 norquad_bigfet
XRD12 vdd1b d12 Rparasitic R=0.020
XRS12 s12 vss2b Rparasitic R=0.020
xm12 d12 g2 s12 norquad_bigfet
XRD22 vdd2b d22 Rparasitic R=0.020
XRS22 s22 vss2b Rparasitic R=0.020
xm22 d22 g2 s22 norquad_bigfet

* ground diodes, TopMetal1 straps 60 x 60 um = 1 sq: 18 mohm each side
XRGA vss1b gd1 Rparasitic R=0.018
XRGB gd2 vss2b Rparasitic R=0.018
xgd gd1 gd2 norquad_gnddiode

* VSS2 isolated p-well: iso p-well, n-well ring and nBuLay on VDD2, substrate
xiso vss2b vdd2b vss1b isolbox w=160u l=150u
.ends norquad
