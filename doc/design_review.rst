Norquad design review
=====================

Every finding of the plan's design review (DR-1 to DR-9), of the second review of the plan
(cases 1 and 2), of the review of the first landing (RV-1 to RV-6), of the review of the drawn
core (RV-7 to RV-11), of the review of the drawn leaves (RV-12 to RV-16), of the drawn
macro's buses (RV-17, RV-18), of the power-down isolation (RV-19), of the plan
review of the work beyond the specification (PR-1 to PR-5) and of the plan review of the
power-up and power-down modes (PR-6 to PR-10), with its severity, the fix or the
reason for none, and the test or run that covers it with its result here. High blocks a row
or a release, medium is a real weakness outside the rows, and low is housekeeping.

Figures come from the whole clamp with every leaf extracted from its layout (capacitance
only, ``layout/extract.tcl``) and the top netlist's rails of the time (estimated pad stems
and buses up to PR-4's fix, the drawn buses in PR-4 and RV-17), unless a row says
otherwise. "Four corners" means tt, ss_cold, ss_hot and
ff_hot from ``signoff run signoff/norquad.toml``; "the crossings" means ``make crossings``
(``runs/crossings.txt``).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 28 38

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result
   * - DR-1
     - 10 us ramp with the other domain at 0 V: inverter 2 pulls the gates up before
       inverter 1 has flipped, and the BigFETs draw 3-100 mA
     - high
     - inverter 1 unskewed with a weak rppd pull-up on its output; a 30 kohm rppd gate
       pull-down on each driver output
     - row ramp_gates_off (8 seeded samples): 0.035 V at tt (limit 0.2 V). Crossings:
       at most 0.046 V (ss_cold_3v6), 0.033 V at ff with wcs passives. Block row
       drv_powerup on the driver's NMOS half (driver configuration): 0.032-0.042 V at the
       four corners. A 10 us ramp lifts
       TRIG only 0.2-0.34 V, so these runs do not reach the race itself.
   * - DR-2
     - 200 ps edge outruns the gate drive, the peak runs towards breakdown
     - high
     - BigFET 3,000 um with an 11 pF D-S MIM, inverter 2 PMOS 2,000 um, cross-coupled
       steering (8,000 um each since the first landing)
     - row cdm_peak: 4.04 V at tt, worst 4.57 V at ss_hot with the steering pair's straps
       as the macro draws them (RV-14; 4.01 and 4.53 V without), limit 6.0 V; crossings at
       most 4.66 V (ss with bcs passives, 105 C, without the straps). Block row drv_edge (driver configuration, on the
       drawn steering pair): 237-256 ps to 2 V at the four corners (limit 500 ps).
   * - DR-3
     - gate charge credited to the steering PMOS's p+/n-well junction
     - medium
     - cross-coupled pair carries the charge in its channel. Drawn, the pair's supply straps
       run beside its VOR straps (2.3 pF from each supply to VOR), which lifts VOR with the
       edge. With the pair's straps as the macro draws them (RV-14) the 0.5 V budget is
       missed by 1.4 mV at ss_cold, so it stays listed (``vor_drop_budget``)
     - vor_drop_v: 0.24-0.36 V in tlp_cross and 0.417-0.501 V in vftlp_cross at the four
       corners with the straps (0.41-0.50 V without, 0.97-1.06 V before the pair was drawn);
       0.501 V at ss with bcs passives, -40 C, without the straps (``make crossings``).
       Block row steer_drop, on the 200 ps edge with the cross zap's grounds, the macro's
       straps and the isolated p-well: 0.417-0.502 V, missed at ss_cold by 1.7 mV (RV-12). The kit's PMOS model and the extraction carry no
       n-well junction to the substrate: ``rec_vor_well`` (``make recorded``) stands the
       isolbox's n-well diode in for the VOR wells and gives 0.48 V (tt) and 0.43 V (ff_hot)
       against 0.45 and 0.41 V without.
   * - DR-4
     - BigFET too wide for the gates-fired margin on the cross zap
     - high
     - BigFET and ground diodes at 3,000 um each
     - row fires_all_four: 1.52 V at tt; row fires_cross: worst 1.49 V at ff_hot (limit
       1.0 V). Block rows gnddiode_vss1 and gnddiode_vss2 (ground diode configuration): each
       leaf alone at 1 A, 2.51-2.88 V (limit 5.0 V, the receiver's gate-source limit that a
       ground-to-ground zap puts across the interface)
   * - DR-5
     - model fitted at a bias the clamp never sees
     - high
     - fit on the self-biased path
     - row model_agreement: 0.55-1.07 % at the four corners with every leaf extracted
       (limit 10 %). The ``model`` bench fits each path at 0.75 and 1.25 A on the gate that the
       real steering pair and driver give it, and the M21-M22 return through the BigFET's
       knee; ``make sweep`` (runs/sweep.txt) reruns three currents per path on transistors at
       every corner: within 1.1 % at 1 A and 3 % at 2 A on the supply paths, 5-13 % high at
       0.25 A, and up to 5.8 % off on the ground-to-ground path.
   * - DR-6
     - model's VOR has no memory and a fixed trip
     - medium
     - VOR as a state charged and bled through the cross-coupled pair (it holds while the
       other supply is up), trip at k VOR with a floor at inverter 1's NMOS threshold
     - ``make dr6`` (runs/dr6.txt), ff_hot: on a 10 us ramp neither model nor transistors
       fire, VOR follows the supply in both, and the model's peak current reads about twice
       the transistors' (no subthreshold steering in the model); with VOR preset to 3.6 V
       neither fires before BVDSS (2.1 ns on the model, 2.5 ns on the transistors).
   * - DR-7
     - a pre-charged VOR delays the trigger
     - medium
     - none in this revision: outside the rows (every stress starts unpowered), stated in
       the datasheet; a trigger per supply would remove it
     - ``make recorded`` (runs/recorded.txt), tt and ff_hot: a zap 10 us after a 1 us
       power-down clamps normally (2.17 V at tt). VOR preset to 3.6 V, or the neighbour
       powered at 3.6 V: VDD1 passes BVDSS 2.2-2.6 ns into the edge with the gates under
       0.65 V; with the neighbour at 3.0 V the gates reach 0.15-0.17 V and VDD1 sits at
       5.5-5.7 V. Listed (``dr7_preset_neighbour``).
   * - DR-8
     - latch-up through the steering well and the shared substrate
     - medium
     - VSS2 devices in the kit's isolbox, ring and nBuLay on VDD2; each drawn leaf has one
       substrate tie net; the steering pair drawn in one VOR n-well inside a 2 um p+ ring on
       VSS1 (1 um from the well) and a 3 um outer n-well ring on VOR (1.5 um beyond it)
     - read: isolbox in ``cells/norquad.spice``; one tie net per leaf in the drawn layouts
       (LVS passes in each leaf's configuration); the rings in ``layout/norquad_steer.tcl``.
       Latch-up is not simulated, since no model here carries the parasitic PNPN. The
       datasheet's floorplan places the drawn leaves round the isolated p-well (236 x 144 um,
       as the top netlist's isolbox now is); the top level is not drawn.
   * - DR-9
     - settle figure read against the wrong standby current
     - low
     - the ramp bench reads the same one-domain bias late in the same transient
     - row ramp_settle: 2.6e-7 uA at tt over 8 samples (limit 1 uA)
   * - case 1
     - receiver fixture holds its driver low through the edge
     - high
     - the fixture's driver input sits on VSS1, and tlp_cross fails unless the driver's
       output follows VDD1 (tx_lag_v)
     - tlp_cross at tt: tx_lag_v 0.005 V; row receiver_vgs: worst 2.49 V at ss_hot (limit
       5.0 V)
   * - case 2
     - no run crossed slow transistors with small MIM capacitors
     - medium
     - corners ss_bcs_cold and ss_bcs_hot in ``make crossings``
     - vftlp_cross 4.73 V (cold) and 5.29 V (105 C), within 6.0 V and the 5.5 V target;
       tlp_cross 2.17 and 2.49 V
   * - RV-1
     - locked stress rows refused for want of a reason; the project judged copies
     - high
     - the lock's rows now carry the reason: the copies and their pending rows are removed,
       and the driver fault aims at fires_cross
     - ``signoff run signoff/norquad.toml``: every locked row runs and is met at the four
       corners. The driver fault (patched into the schematic and the layout alike) fails
       cdm_peak at every corner; since the driver has its hold and weak inverter-2 NMOS it
       no longer fails fires_cross by value (design notes). With the driver in two leaves
       the patch moves inverter 2's gates to IN in both halves, and still fails cdm_peak at
       every corner (``signoff run signoff/norquad.toml``, faults).
   * - RV-2
     - the trigger loop rings or holds the rail near BVDSS when it lets go under current
     - medium
     - three attempts (design notes): a longer detector time constant (not kept); a
       400 kohm hold from each driver's output back to TRIG, with R1 = R2 at 266 kohm; and
       a weak inverter-2 NMOS (2/10 um) for a slow, monotonic gate release. The last two
       together are kept and drawn.
     - let-go bench at the four corners as project rows: letgo_refires and letgo_rail met
       (no re-fire, no rise above the 1 A clamp voltage); on-time 969-1,033 ns. The powered
       latch check (project rows latch_release, latch_gates_off) lets go after
       1.39-1.70 us.
   * - RV-3
     - fast-edge margin spent by drawn wiring, the MIM and rail inductance
     - high
     - steering cross pair 4,000 to 8,000 um; target 5.5 V at every corner and crossing
       on the extracted cells
     - vftlp_cross: worst 4.53 V at ss_hot, 4.66 V at the ss/bcs crossing (met); 4.57 V at
       ss_hot with the steering pair's straps as the macro draws them (RV-14). Pad
       stems at 27 pH each (TopMetal2, 60 x 20 um): 4.09 V at the pads at tt and 4.18 V
       at ff_hot against 4.01 and 4.09 V without (``rec_stem_l``, since retired). With
       the drawn buses in the top netlist (PR-4): 4.54 V at ss_hot, 4.65 V at the ss/bcs
       crossing.
   * - RV-4
     - review table kept as docs/review.md with no severity
     - low
     - this table, with one ``doc/`` folder for the documents
     - read
   * - RV-5
     - isolation between the domains not stated (11 pF of D-S MIM across each cross
       BigFET)
     - medium
     - measured and stated in the datasheet
     - ``ac_iso`` bench, both domains powered, 1-100 MHz, four corners, every leaf
       extracted: 11.5-13.7 pF from VDD1 to VSS2 and 12.6-14.9 pF from VDD2 to VSS1; ``|S21|``
       between 50 ohm ports on the two domains -107, -87 and -67 dB at 1, 10 and 100 MHz
       with the grounds joined.
   * - RV-6
     - stray empty file at the project's root
     - low
     - removed
     - read: ``git ls-files``
   * - RV-7
     - drv2 cannot be isolated as drawn: the driver's NMOS ring (VSS) sits 2.31 um from its
       PMOS n-well (VOR) in one piece, where the isolated p-well needs about 6 um
     - high
     - the driver drawn as two leaves used by both drivers: norquad_driver_nmos (inverters'
       NMOS, pull-up, pull-down, hold; p+ rings on VSS) and norquad_driver_pmos (inverters'
       PMOS in one n-well on VOR, no ground net); the ground diodes as two leaves, one a
       ground; the steering pair drawn with its rings. Only the steering pair and the PMOS
       half hold an n-well, and neither holds an NMOS or a p+ tap on VSS2. The kit's DRC deck
       asks 1.8 um of p-well between n-wells of different nets (NW.b1), 2.2 um from nBuLay to
       an n-well of another net (NBL.d), 3.2 um between nBuLay regions (NBL.c) and 1.0 um from
       nBuLay to unrelated n+ (NBL.e). At their box edges the steering pair's outer ring and
       the PMOS half's n-well (left, top and bottom edges) are VOR n-well, the NMOS half's
       p+ stops 2.28 um inside its top edge, and the ground diodes' diffusion 1.5-1.7 um
       inside their boxes; the top keeps every VOR well about 6 um from the isolation ring
     - each leaf's own configuration (``signoff run signoff/norquad_CELL.toml``): DRC and LVS
       pass for all seven leaves; the wells read from each cell's script and its GDS layers.
       The isolated p-well itself, and DRC and LVS of the whole macro, belong to the top
       level, which is not drawn (listed, ``macro_top``). drv_edge moved by under 0.1 ps
       with the split (237-256 ps since, on the drawn steering pair)
   * - RV-8
     - at 2 A each central drain island of the BigFET carries about 0.79 A through 34 TopVia1
       cuts (23 mA a cut) and 160 Via4 cuts (4.9 mA)
     - medium
     - drain islands 2.6 to 4.4 um wide: 68 TopVia1 and 288 Via4 cuts each. At 2 A a central
       island carries about 0.83 A (its share of the 84 um finger span), 12 mA a TopVia1 cut
       and 2.9 mA a Via4 cut, against DC ratings of 1.4 and 0.4 mA (kit technology LEF);
       the drain band into it, Metal3 and Metal4 15.6 um wide, carries 13 mA/um a layer
       against 2 mA/um. The kit gives no pulse rating, so these stand as DC multiples only
     - cut counts read from the BigFET's GDS; bigfet_path unchanged, 2.51-2.88 V
       (``signoff run signoff/norquad_bigfet.toml``); stated in the datasheet
   * - RV-9
     - the hold's release margin (inverter 1's release minus the 0.4 VOR floor) is 0.12 V at
       ff, 105 C, 3.6 V, and no run showed it under mismatch
     - low
     - none needed: the margin holds under mismatch; stated in the datasheet
     - ``make hold`` (runs/hold.txt): hold_margin gives 0.22 V (tt), 0.22 V (ss_cold),
       0.24 V (ss_hot) and 0.12 V (ff_hot), and 0.118-0.130 V over 8 seeded samples at
       ff_hot; the latch check with 8 seeded samples at ff_hot lets go after 1,440-1,494 ns
       in every sample, every gate under 1.21 mV at the end
   * - RV-10
     - the isolbox's solver knee (three altermod lines and their comment) pasted into 19
       decks, 93 lines
     - low
     - one copy, ``benches/isolbox.spice``, with the model cards, the knee and its reason;
       each deck applies it to its own instances in a three-line loop, after every reset
     - the 19 benches at tt before and after, one ``signoff sim`` each: the same 271 printed
       figures
   * - RV-11
     - the datasheet gives the 200 ps peak for the cross path only
     - medium
     - ``benches/vftlp_paths.sp``: every supply-to-ground path and the ground pair under the
       same 1 A, 200 ps stress, as datasheet figures
     - ``signoff sim signoff/norquad.toml vftlp_paths --corner C`` at the four corners:
       highest 4.53 V (VDD1-VSS2, ss_hot), same-domain VDD1-VSS1 at most 4.49 V, the VDD2
       paths at most 4.16 V, the ground pair at most 1.94 V
   * - RV-12
     - steer_drop judged the steering pair on the 10 ns edge, where its worst point (0.30 V
       at 0.83 ns, ss_hot) came before any device conducted, so it could not fail on the
       200 ps case behind DR-3
     - medium
     - steer_drop runs the 1 A, 200 ps source into VDD1 (56 V behind 50 ohm) with the same
       load, judged from where VDD1 passes the cross pair's threshold (0.65 V) to the end of
       the pulse, on the cross zap's grounds: VSS2 grounded, VSS1 on the two ground-diode
       leaves (with their straps) and 1 Mohm, drv1, M11, M21 and R1 on VSS1, and the
       clamp's isolated p-well (the kit's isolbox between VSS2, VDD2 and VSS1, 313.5 x
       115.1 um), which holds VDD2 down while VSS1 rises. It misses 0.5 V at ss_cold by
       1.7 mV (1.6 mV before the off-rail bleeders of RV-19), on the early peak where MX1 is just switching on. A wider cross pair (30, 40
       and 50 um fingers) was drawn and not kept: without the isolbox it brought ss_hot under
       the limit but not ss_cold (design notes). After four recorded attempts the row is
       listed in signoff/pending with its figure
     - ``signoff sim signoff/norquad_steer.toml steer_drop --corner C`` at the four corners,
       extracted leaves. With the isolbox and the straps of RV-14 as the macro draws them:
       0.463 V (tt), 0.502 V (ss_cold), 0.470 V (ss_hot), 0.417 V (ff_hot), missed at
       ss_cold (limit 0.5 V). Earlier, without the isolbox and with the first straps: both
       grounds held 0.508, 0.526, 0.603 and 0.512 V; cross zap's grounds 0.480, 0.521, 0.521
       and 0.451 V, VSS1 up to 1.26 V (ss_hot); cross pair at 12,000, 16,000 and 20,000 um a
       side, each drawn and extracted with its own straps, 0.505, 0.502 and 0.505 V at
       ss_cold, 0.411-0.465 V at the other corners. ``signoff run
       signoff/norquad_steer.toml`` (first straps): DRC and LVS pass, the row fails. On the
       10 ns edge the row read 0.24-0.37 V.
   * - RV-13
     - norquad_gnddiode_vss1 puts its VSS2 n+ in the VSS1 substrate with only a p+ ring; when
       VSS1 rides above VSS2 it injects electrons, and the nearest n-wells might be VOR's
     - medium
     - the macro keeps the VSS1 ground diode in the channel between the BigFET rows, 1 um
       from the isolation ring (n-well on VDD2), which collects what it injects; the nearest
       VOR well (drv1's PMOS half) is 130 um away behind the ring, M12 and the drivers' p+
       rings. The datasheet states the assumption and that latch-up is not simulated
     - read: layout/norquad.tcl's placement and the macro's DRC (the kit's deck, LU.b
       included), ``signoff run signoff/norquad_macro.toml``. Recorded estimate,
       ``signoff sim signoff/norquad.toml rec_injector --corner C``: the leaf carries
       0.205 A (tt) and 0.219 A (ss_cold) of junction current while VSS1 rides 1.22-1.30 V
       over VSS2 on the 200 ps cross zap, and 0.4 uA or less once the clamp holds (4 ns)
   * - RV-14
     - VOR's metal was in no netlist, while the steering pair's VDD1 pin carries 0.52 A at
       265 ps; VOR's pin sat at the north end of the centre column, about 67 um (0.18 ohm)
       from the far VOR band
     - low
     - VOR's pin moved to mid-column (Metal5), 26.8 um from the far VOR band. The macro
       contacts each of the pair's columns from TopMetal1 along its whole length and takes
       VOR to the drivers on TopMetal1. The straps are in the top netlist as Rparasitic,
       computed from that drawing (kit LEF cut resistances, cuts counted from the drawn
       via regions): 36 mohm on VDD1 and 32 on VDD2 (TopVia2, plate, TopVia1, bands), 22 on
       VOR to the TopMetal1 over the centre column, then 55 down the column and 19 and 75 on
       to drv1's and drv2's PMOS halves, which replace the 20 mohm PMOS band. drv2's PMOS half
       takes VOR from above, its NMOS half through the VOR join. steer_drop carries the same
       straps. The first straps, from a pin at mid-column, were 35, 35 and 73 mohm
     - ``signoff run signoff/norquad_steer.toml --only drc,lvs`` (first straps): DRC and LVS
       pass; the macro's LVS netlist is unchanged by the new straps.
       ``signoff sim signoff/norquad.toml vftlp_cross --corner C`` at the four corners,
       extracted leaves, without straps / first straps / the macro's straps: cdm_peak 4.01 /
       4.04 / 4.04 V (tt), 4.03 / 4.05 / 4.06 V (ss_cold), 4.53 / 4.56 / 4.57 V (ss_hot),
       4.09 / 4.13 / 4.14 V (ff_hot); vor_drop_v 0.455 / 0.464 / 0.463, 0.496 / 0.503 /
       0.501, 0.459 / 0.475 / 0.469 and 0.407 / 0.419 / 0.417 V, so the DR-3 budget is
       missed by 1.4 mV at ss_cold (``vor_drop_budget``). ``signoff sim
       signoff/norquad.toml tlp_cross --corner C``: 2.17, 2.17, 2.49 and 2.22 V,
       fires_cross 1.52, 1.60, 1.71 and 1.49 V, the same worst figures as before. ``signoff sim
       signoff/norquad_driver.toml drv_edge --corner tt``: 239 ps, as before.
       model_agreement (0.75 %, tt) was run with the first straps. steer_drop as in RV-12.
   * - RV-15
     - drv2's halves abutted with 2.28 um from the NMOS half's p+ to the PMOS half's n-well
       and joined only by abutment, so drv2 could not be isolated as drawn; the RV-7 row read
       as if the leaves alone met the spacing
     - medium
     - the leaves alone do not meet it: abutted, they keep 2.28 um, under the ring and its
       spacings. The macro lifts drv2's PMOS half 3.52 um off its NMOS half, runs the
       isolation ring (2 um n-well on VDD2) between them with 1 um to the NMOS half's p+, and
       carries IN (Metal2), N1 (Metal2 and Metal4), OUT (Metal4) and VOR (Metal5) across on
       straps that the script prints (10-119 mohm); the top netlist's norquad_driver_spaced
       carries them. drv1 stays abutted outside the isolation
     - the macro's DRC and LVS pass (``signoff run signoff/norquad_macro.toml``); drv_edge,
       drv_powerup and hold_margin run the spaced join. ``signoff run
       signoff/norquad_driver.toml`` (SIGNOFF PASS), four corners: drv_edge 237.5-256.1 ps
       and drv_powerup 0.032-0.042 V spaced, the same as the abutted leaves alone gave
       (237-256 ps, 0.032-0.042 V); ``tests/layout/joins.tcl`` holds the netlist's straps to
       the drawn ones
   * - RV-16
     - det_tau loaded the detector with hand copies of inverter 1 and the holds, the holds
       on ground while TRIG sat above inverter 1's trip, a state the clamp never has
     - low
     - det_tau runs on the drawn driver halves (two drivers, each on two BigFET gates with
       drains on VOR), supplied from VOR. VOR settles at the supply and steps 0.5 V, since
       a step from 0 V fires the drivers; the run gives no figure if either OUT passes 0.2 V.
       The row's floor goes from 200 to 500 ns, about 20 % under the lowest corner, so that
       the half-length detector fault is caught again. The maximum stays at 1,000 ns
     - ``signoff run signoff/norquad_detector.toml``, extracted: det_tau 642 ns (tt),
       731 ns (ss_cold), 766 ns (ss_hot), 622 ns (ff_hot), OUT at most 0.125 V (268-605 ns
       on the old load). The planted detector fault (R1 and R2 at half length) reads
       366-464 ns, inside the old 200-1,000 ns and under the new 500 ns floor at all four
       corners, so it is caught and the configuration ends SIGNOFF PASS.
   * - RV-17
     - with the buses drawn, each ground band narrowed to a 7 um source bar over the 20 um
       between a ground diode's end and its BigFET's edge, where no cell lay: 52 mohm a
       bottleneck, two on each same-domain path, which put those paths' rails near 0.3 ohm
       against the 0.23 ohm budget
     - medium
     - the band of the diode's own ground runs on along its bar beside each diode, and the
       other ground fills the rest of the gap (TopMetal1, 1.64 um apart): each band keeps
       14 um or more. The leg of each path and its sum are printed by the top script
     - ``make macro`` and the macro's DRC (one notch of 1 um between the new piece and the
       first bridge, TM1.b, filled). Rails at 27 C, pins to pins: VDD1-VSS2 75.6 mohm and
       26.2 pH, VDD2-VSS1 80.8 mohm and 28.4 pH, VDD1-VSS1 204.7 mohm and 127.5 pH,
       VDD2-VSS2 200.0 mohm and 127.0 pH, all under 0.23 ohm
   * - RV-18
     - at 2 A into VDD2 the clamp rings: the steering pair's cross-coupled PMOS is a negative
       resistance between its supply nodes, fed through the sheets' legs up to it (125.7 pH
       from VDD2), and VDD2, VOR and TRIG swing by about 1 V through the pulse
     - medium
     - not fixed; no row stresses VDD2 at 2 A and every row holds steady. The legs are bars
       alone, which overstates them. A damping resistor or a local capacitor at the pair's
       supply nodes, or a shorter feed from the VDD2 pin, would remove it at a cost in
       steer_drop or area; listed (``steer_ringing``)
     - ``make sweep`` (runs/sweep.txt): VDD2-VSS2 at 2 A 3.73 V (tt), 3.44 V (ss_cold),
       VDD2-VSS1 3.38 V (tt), against 3.13 V for VDD1-VSS1; the sweep's deck at tt with that
       one leg's inductance at zero holds VDD2-VSS2 at 3.125 V without ringing
   * - RV-19
     - one domain at 3.6 V and the other off: the off side's cross PMOS leaks VOR into the
       dead rail at Vgs = 0 (430 nA at ff_hot), and an open rail floats to 0.32 V through
       1 Mohm
     - medium
     - an off-rail bleeder for each supply in the steering cell (an inverter of the rail on VOR
       driving a 1/4 um NMOS to VSS1); a longer pair was rejected for steer_drop, and a gate
       past zero cannot be made inside the pair (design notes, "Power-down isolation")
     - rows iso_off_current, iso_off_current_tt and iso_open_rail (``iso_off``), four corners:
       at most 430 nA into the off domain (ff_hot), 1.6 nA at tt, the open rail at most 6.6 mV;
       steer_drop moves by 0.1 mV
   * - PR-1
     - the diode-string detector of the reference's section V has no window over the
       specification's range: the trip is M VD + VTH, and VD and VTH spread more over the
       corners than the 1.4 V between 3.6 and 5.0 V allows
     - high
     - not built: measured, stated in the design notes and the datasheet, and listed with
       its best window (``dstring_variant``)
     - ``make dstring`` (runs/dstring.txt), kit dpantenna strings and a 10/0.45 um threshold
       NMOS: M = 5 trips at 3.35 V (ff_hot, under a 3.6 V supply) to 4.85 V (ss_cold);
       M = 6 at 3.91 V (ff_hot) to 5.66 V (ss_cold, over 5.0 V and BVDSS). One M spreads
       1.5-1.75 V over the corners, so no M has a window
   * - PR-2
     - a fixed-threshold trigger cannot feed the shared driver (inverted standby state, or a
       trip under the hold's floor)
     - high
     - no trigger change is built; any later one keeps a non-inverting full-swing input and
       shows its let-go with the neighbour powered
     - none here: nothing to run until such a trigger is built
   * - PR-3
     - drv2 and a one-cell ground diode cannot meet the isolated p-well
     - high
     - as RV-7: the driver and the ground diodes drawn as two leaves each
     - as RV-7
   * - PR-4
     - the drawn top's buses add inductance that no check sees (0.2 nH of loop costs about
       0.9 V on a 4.5 A/ns edge)
     - high
     - each supply is a TopMetal2 sheet over its column, run over the TopMetal1 ground bands
       in the channel and over its cross path's ground band at its pin. The top script
       prints every bus leg (13 in all) with its resistance and inductance: a cross path's
       two legs as a bar over its return, every other leg as a bar alone (partial
       self-inductance, which overstates its loop). The top netlist carries each leg as a
       resistor and an inductor in series in place of the estimated pad stems and buses, and
       ``tests/layout/rails.tcl`` holds it to the printout. cdm_peak is also held to 5.0 V on
       them (row cdm_peak_drawn), and the macro's configuration runs the vf-TLP at its pins
       (row macro_cdm_peak, 5.0 V)
     - ``signoff run signoff/norquad.toml``, four corners, every leaf extracted, drawn buses:
       cdm_peak 4.10 V (tt), 4.13 V (ss_cold), 4.54 V (ss_hot), 4.16 V (ff_hot), under 5.0 V
       at every corner; with every bus leg set to zero, 4.49 V at ss_hot (``signoff sim``,
       vftlp_cross), so the buses cost 0.06 V there. ``signoff run
       signoff/norquad_macro.toml`` (SIGNOFF PASS), the macro extracted whole with its cross
       legs at the pins: macro_cross_clamp_1a 2.14-2.45 V, macro_cdm_peak 4.00 V (tt), 4.03 V
       (ss_cold), 4.52 V (ss_hot), 4.09 V (ff_hot). Each cross path's legs sum to 26-28 pH
   * - PR-5
     - the area budget (0.10 mm2) is under the cells alone; each BigFET's size is set by its
       11 pF MIM
     - medium
     - floorplan first, with its cut named (design notes, "Macro floorplan"): the ground
       diodes fill the channel between the BigFET rows and their TopMetal1 is the ground
       bands, and the supplies are TopMetal2 sheets over the cells, so the buses take no
       area; budget 0.12 mm2 measured. The further cut, MIM units over the steering pair
       and the drivers, is named and not drawn
     - drawn box 299.0 x 412.5 um = 0.1233 mm2 (``make macro``), 2.8 % over the budget,
       listed (``macro_area``); the leaves alone are 0.093 mm2
   * - PR-6
     - the ramp bound used the zap's time constant; on a ramp the holds go to ground and TRIG's
       time constant is about 0.5 us, so a 1 us ramp to 3.6 V behind 2 ohm fires the clamp
     - high
     - none in the drawn clamp: the same time constant sets the on-time (PR-7). The ramp is
       measured on the transistors at 1 and 3 us, on one domain and on both together, and the
       datasheet asks for supply ramps of 3 us or slower
     - ``make sweep`` (runs/sweep.txt), four corners, every leaf extracted: a 1 us ramp fires,
       833-916 mA on one domain and 1,299-1,431 mA on both; a 3 us ramp does not (gates under
       0.1 V) and draws 1.06-2.24 mA on one domain and 0.37-1.13 mA on both, under the ramp
       row's 5 mA. Beside it the model reads within 2 % at 1 us on one domain, within 8 % on
       both, and 68-93 % low at 3 us, where the transistors' first inverter conducts through
       with TRIG at 0.66 V (tt) and the model has no such current
   * - PR-7
     - the hold decays with the trigger's time constant, so a trigger that passes a 1 us ramp
       gives an on-time of about 0.35 us, under 450 ns
     - high
     - a timed shut-off studied on the model: the hold made a latch and a second RC, started
       when the clamp fires, ends it (model option shutoff, off by default). Not drawn: the
       transistors' hot-plug current at the window's edge is not yet known (PR-6's 3 us gap)
     - ``make shutoff`` (runs/shutoff.txt), model at four corners: a window with TRIG's ramp
       time constant at 87-240 ns and the timer at 2.0-3.2 us, hot plug under 0.73 mA on one
       domain or both, on-time 1.02-1.98 us, every row the model judges met; the let-go row
       sets the timer. tests/model/shutoff.tcl: a known on-time, and the option off
       reproducing the model before it figure for figure (117 figures)
   * - PR-8
     - the 600 ns on-time came from 8 kV HBM, which the macro cannot clamp under BVDSS
     - medium
     - on-time taken from the 2 A stretch: at least 450 ns (under 0.1 A after 150 ns x ln 20);
       today's detector already holds it
     - det_ontime at the four corners (``make shutoff``, transistors): 1,165 / 1,397 / 1,388 /
       970 ns at tt / ss_cold / ss_hot / ff_hot
   * - PR-9
     - the powered-zap reasoning predicted a 5.2 V bump where the review measured +3.0 V, and
       a run past breakdown reads a voltage that no model here can give
     - medium
     - a stated limit in the datasheet ("On a live chip"): on a powered chip the macro does not
       clamp below drain breakdown, with the bump sweep beside BVDSS and 5.0 V and the
       powered-on ESD analysis of Mertens et al. cited by title
     - ``make bump`` (runs/bump.txt), four corners, both supplies at 3.6 V behind 2 ohm and
       1 nH, 1, 5 and 10 ns edges: the first firing bump is +2.82 V (ss_hot) to +3.45 V, the pin
       then at 6.17-6.63 V; the clamp lets go with the supplies on in every case
   * - PR-10
     - the plan's model had no hold or TRIG load, so its ramp time constant and on-time would
       be off by about 2.5 x
     - low
     - the model carries the holds and TRIG's own capacitance; the ramp comparison found one
       more gap, no diode-connected steering pair, so with both supplies ramped together the
       model's VOR stayed at 0 V and it read no fire where the transistors fire at 1.30-1.43 A.
       The model now carries the pair (wdiode, 0.025, read from the steering cell's netlist)
     - ``make sweep`` at 1 and 3 us (PR-6 above); on-time, model against transistors, -1.8 to
       -24.5 % (``make shutoff``; the ss corners read low and the cause is not found);
       tests/model/run.tcl holds the width ratio's reader
