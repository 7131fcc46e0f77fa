# Norquad design notes

Each design failure met while building Norquad: what was seen, why, and what changed.
Figures name the run that gave them. Notes up to the let-go are from the schematic cells;
the layout notes and later figures say which cells were extracted.

## Solver stall at the isolated p-well's junction capacitance
- Symptom: every stress bench stopped at 0.6 ns with "Timestep too small ... trouble with
  node vdd1" (`signoff sim signoff/norquad.toml tlp_cross --corner tt`); without the
  top netlist's isolbox it ran. Once past that, vftlp_cross stopped 65 ps into the edge at
  ss_hot and crawled for over 13 minutes at ff_hot, and tlp_same crawled at ss_hot.
- Cause: the floating VSS1 (the substrate) or VSS2 (the iso p-well) rides above the
  isolation n-well early in a stress. Three of the kit's isolbox diodes carry only junction
  capacitance (is = 1e-25): dincaparea in dpwdnw, doutcapcorner and doutcaparea in
  ddnwpsub. Near their forward-bias knee (fc = 0.5 of the junction potential, about a
  quarter volt at 27 C and less when hot) the solver stalls. Removing one of them, or
  lowering fc, let the run through; solver options (gmin, rshunt, reltol, trap, maxord, a
  smaller step) did not, and fc = 0.3 was not enough at 105 C.
- Fix: each bench that includes the top netlist sets fc = 0.1 on these three models with
  `altermod` before `tran`, with a comment beside it. fc only moves where the depletion
  charge's linear extension starts in forward bias: no DC current changes, and vpeak_v moved
  by under 0.01 V. The isolbox stays in the circuit (design review DR-8).

## The isolation ring on VOR held VOR back on a 200 ps edge
- Symptom: vftlp_cross at tt gave vor_drop_v = 2.77 V and vpeak_v = 5.37 V against the
  plan's 0.5 V steering budget and 5.0 V target
  (`signoff sim signoff/norquad.toml vftlp_cross --corner tt`).
- Cause: the isolbox puts the iso p-well to nBuLay junction, about 1 fF/um2 (22 pF for
  160 x 150 um), between VSS2 and whatever the n-well ring is tied to. On VOR, the
  steering pair had to charge it within the edge.
- Fix: the ring and nBuLay go to VDD2, the isolated domain's own supply, where that
  capacitance is a rail decoupling capacitor. VDD2 never falls below VSS2 in a stress or
  when powered, so the junction stays off. Same run after the change: vor_drop_v = 0.85 V,
  vpeak_v = 5.05 V.

## Steering: wider cross pair for the 200 ps edge; the VOR budget is not met
- Symptom: with the ring off VOR, vftlp_cross gave vpeak_v = 5.05 V at tt (target 5.0 V)
  and 5.69 V at ss_hot, vor_drop_v = 0.85 V against the plan's 0.5 V budget.
- Cause: VOR has to charge the drivers' PMOS junctions, the detector's C and two inverter-2
  gates within the edge, through a cross pair whose gate drive (VDD1 less the floating VDD2,
  coupled up to about 1 V) is near threshold for the first 150 ps. Near the peak the cross
  pair's channel already carries 0.28 A against 1-4 mA in its body junction: the drop is set
  early, by gate drive, not by the junction taking the charge.
- Fix: cross pair 2,000 -> 4,000 um each. vpeak_v = 4.89 V at tt and at most 5.48 V (ss_hot)
  at the four corners (`signoff sim signoff/norquad.toml vftlp_cross --corner NAME`).
  Tried and not kept: inverter 1 at N 400-800 / P 1,200-2,400 um (4.98-4.99 V, later gates,
  more load on TRIG); inverter 2 PMOS at 1,000 um (5.11 V) and 4,000 um (5.02 V); D-S MIM at
  95 and 100 um square (4.94 and 4.87 V, 20,000 um2 more in all). vor_drop_v stays at
  0.83-0.91 V at every corner, 6,000 um of cross pair included: the 0.5 V budget (DR-3)
  stays open in signoff/pending.
- Later, with the detector, driver and BigFET drawn, the cross pair went to 8,000 um each:
  vftlp_cross at ss_hot fell from 5.48 to 5.36 V on the schematic (12,000 um gave 5.33 V)
  and to 5.21 V on the extracted cells (5.33 V there with 4,000 um). The drop on the
  extracted cells is 1.02-1.10 V at the four corners with either width, higher than on the
  schematic because the drawn drivers load VOR with more than the old wire estimates.
- With the ground diodes drawn, vftlp_cross at tt fell from 4.64 to 4.55 V. Their extraction
  carries 1 pF of wiring between the grounds where the schematic had a 0.1 pF estimate, and
  its devices take their junctions from the layout; which of the two moved the peak was not
  run apart. With the
  steering pair drawn as well it fell to 4.01 V, and at the four corners to 4.01-4.53 V with
  VOR 0.41-0.50 V behind VDD1 (`signoff run signoff/norquad.toml`): the pair's supply straps
  run beside its VOR straps, about 2.3 pF from each supply to VOR, which lifts VOR with the
  edge. The 0.5 V budget is then met at the four corners and missed by 1 mV at ss with bcs
  passives, -40 C (0.501 V, `make crossings`), so it stays listed.

## A clamp that fails to fire stalled the bench instead of failing the row
- Symptom: with a driver stage missing (the planted fault), tlp_cross ended in "Timestep
  too small" at VDD1 = 5.8 V, which signoff reads as a bench that could not run.
- Cause: with the gates held off, the rail runs into the hv transistors' impact ionisation;
  the kit has no breakdown or snapback model and the solver stalls there.
- Fix: tlp_cross, tlp_same and fire stop the transient where a zapped supply passes BVDSS
  (5.3 V at least, kit process specification) and take every figure over the run so far
  (printing t_bvdss_ns), so a dead clamp fails its rows with figures (vclamp_v 5.29 V,
  vgs_min_v 0 V) rather than crashing the run.

## The receiver fixture's driver sat low through the edge
- Symptom: with the fixture's driver input on VSS1 through 1 Mohm, as first planned, the
  driver's output stayed low for tens of ns (0.42 V at 5 ns against VDD1 = 1.5 V; 1.0 V at
  12 ns against 2.15 V; full only by about 50 ns), so the receiver's gate did not see the
  edge (tlp_cross at tt, the fixture edited by hand).
- Cause: VDD1 lifts the undriven input through the driver's gate capacitance (about
  0.07 pF), which 1 Mohm drains only in about 70 ns.
- Fix: the driver's input sits on VSS1 itself, and tlp_cross fails unless the driver's
  output stays within 0.25 V of VDD1 wherever its PMOS has 1.5 V of gate drive (tx_lag_v;
  0.005 V at tt).

## Power-up gate margin
- Symptom: ramp_gates_off gave gate_max_v = 0.093 V at tt and 0.13 V at ss_cold (limit
  0.2 V, plan target 0.05 V) (`signoff sim signoff/norquad.toml ramp --corner ss_cold`).
- Cause: until VOR reaches the NMOS threshold, inverter 2's NMOS is off and the gate nets
  float; the rising BigFET drains couple them up and inverter 2's PMOS leaks into them.
- Fix: a 30 kohm rppd pull-down on each driver output. gate_max_v = 0.024 V at tt and
  0.029 V at ss_cold over 8 samples (same command, `--corner tt` and `--corner ss_cold`);
  vftlp_cross and tlp_cross at tt moved by under 2 mV. It draws nothing when powered (the
  gates are low) and 0.12 mA from VOR while a zap holds a gate net up.

## Recorded cases outside the specification (DR-7)
- Symptom: a zap with VOR preset to 3.6 V, or with the neighbour domain powered at 3.0 or
  3.6 V, let VDD1 pass BVDSS (5.3 V) 2.3-2.6 ns into the edge with the BigFET gates still off
  (`make recorded`, tt and ff_hot). The zap 10 us after a 1 us power-down fired normally
  (VOR bled to 0.25 V at tt before the zap).
- Cause: the detector's C holds the starting VOR across it with TRIG at 0 V, and inverter 1
  trips at VOR/2, so the clamp needs VOR near twice its starting voltage before it fires.
- Status: outside the specification's rows (stress starts unpowered); stated in the
  datasheet when it is written. A trigger per supply (one CR from each VDD, OR-ed into
  inverter 2) would remove it; listed in signoff/pending.

## The clamp lets go under current and the rail rises past the clamp voltage
- Symptom: in det_ontime (1 A held for 2 us) at ff_hot the clamp rang at about 1 GHz from
  540 ns and then sat above BVDSS with the gates half on. The let-go bench (1 A to 100 ns,
  then falling linearly to zero over 1 us) shows the same loop on a stress whose current
  falls: the gates slide off from about 600 ns while 0.3-0.5 A still flows, and the rail
  climbs 1.47 V (ss_cold) to 3.05 V (ff_hot, 5.27 V peak) above its 1 A clamp voltage.
  G2 falls smoothly, with no re-fire through 1 V, at all four corners
  (`signoff sim signoff/norquad.toml letgo --corner NAME`, schematic).
- Cause: the trigger is a loop (rail, VOR, C, TRIG, two inverters, gates, rail). Once TRIG
  decays to inverter 1's trip, a rising rail couples TRIG back up through C, so the loop
  settles where C dV/dt holds TRIG at the trip. The rail then rises at whatever rate keeps
  the gates just on, and with the current still high that ends near BVDSS.
- Attempt (one design change, tried on R1 and R2): a longer detector time constant, so the
  gates hold until the current has nearly gone. Same bench and corners:

  | R1 = R2 | rail above the 1 A clamp voltage (tt, ss_cold, ss_hot, ff_hot) | G2 re-fires | ramp peak at ff with wcs passives |
  |---|---|---|---|
  | 160 kohm (as built) | 2.17, 1.47, 1.68, 3.05 V | 0, 0, 0, 0 | 0.026 mA |
  | 320 kohm | 0, 0.38, 0, 0.32 V | 0, 21, 0, 0 | 0.57 mA |
  | 480 kohm | 0, 0, 0, 0 V | 13, 1, 8, 0 | 4.82 mA |

  At 480 kohm the rail never rises above the clamp voltage, but the loop then oscillates in
  the tail (0.1-0.2 A, VOR near 1.2 V, where inverter 1's trip of VOR/2 meets TRIG), with a
  period of about 7 ns, and a 10 us ramp lifts TRIG far enough to draw 4.82 mA at the ff/wcs
  crossing against the 5 mA ramp row. Hysteresis in inverter 1 was not tried: after a clean
  let-go the falling current still has to charge the rail, which couples TRIG back over any
  hysteresis we could afford within the ramp rows.
- Status of attempt 1: not kept; R1 = R2 stayed at 160 kohm.

The attempts below were run on the schematic cells (`signoff sim signoff/norquad.toml BENCH
--corner NAME --schematic`), one column a corner (tt, ss_cold, ss_hot, ff_hot). On the
schematic cells the as-built clamp rang harder than on the extracted ones: ss_cold re-fired
225 times, and at ff_hot the let-go run stopped at 311 ns on an isolbox junction that the
benches' `altermod` lines do not soften. The latch check is a 1 A zap into the unpowered
VDD1, then both supplies up to 3.6 V behind 2 ohm from 100 to 110 ns and held for 20 us; it
passes when the gates come off and the supply current falls back to standby.

| as built (schematic) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| letgo ontime_ns | 813 | 654 | 868 | - |
| letgo refires | 0 | 225 | 0 | - |
| letgo rise_over_v | 2.03 V | 1.85 V | 1.57 V | - |
| tlp_cross vclamp_v / vgs_min_v | 2.169 / 1.522 V | 2.168 / 1.601 V | 2.492 / 1.707 V | 2.219 / 1.486 V |
| vftlp_cross vpeak_v | 4.653 V | 4.570 V | 5.204 V | 4.902 V |
| latch check: gates below 1 V after | 472 ns | 558 ns | 579 ns | 419 ns |

- Attempt 2, a hold while fired: each driver gets a 400 kohm rppd (12 segments of 1 x
  128.6 um) from OUT back to IN, and R1 = R2 go from 160 to 266 kohm. While the clamp is
  fired OUT sits at VOR, and the two holds (200 kohm together) against R1 || R2 (133 kohm)
  settle TRIG at 0.4 VOR instead of at ground, so the decay from about 0.9 VOR to the trip
  takes ln(5) = 1.6 time constants instead of ln(1.8) = 0.6. Idle (OUT low) the holds are
  two more pull-downs, so TRIG sees 80 kohm as before and a ramp lifts it no further. A DC
  sweep of one driver puts the trip at 0.46-0.51 VOR from 2 to 3.6 V over tt, ss, ff, fs
  and sf, so the clamp still lets go at 3.6 V. We kept 0.4 rather than 0.45, because 0.45
  would leave only 0.013 VOR to the trip at fs, -40 C.

  | attempt 2 | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | letgo ontime_ns | 913 | 981 | 1019 | 949 |
  | letgo refires | 37 | 5 | 0 | 0 |
  | letgo rise_over_v | 0.25 V | 0 | 0 | 0.23 V |
  | tlp_cross vclamp_v / vgs_min_v | 2.169 / 1.522 V | 2.168 / 1.601 V | 2.492 / 1.707 V | 2.219 / 1.487 V |
  | vftlp_cross vpeak_v | 4.658 V | 4.574 V | 5.209 V | 4.907 V |
  | latch check: gates below 1 V after | 1337 ns | 1595 ns | 1487 ns | 1087 ns |

  The clamp now holds until about 0.1 A is left. There VOR has fallen to about 1.2 V and
  inverter 1's trip is set by its NMOS threshold, so the hold no longer keeps TRIG above
  it; inverter 2's 300 um NMOS then pulls the gates down in nanoseconds, the rail steps up,
  C throws TRIG back over the trip, and the loop relaxes every 10-20 ns until the current
  has gone. Not kept on its own: letgo_refires is missed at tt and ss_cold, and letgo_rail
  at tt and ff_hot.
- Attempt 3, a slow and monotonic gate release: inverter 2's NMOS goes from 300/0.45 um to
  2/10 um (RPD stays at 30 kohm, which the power-up hold needs). Inverter 2 pulls the gates
  up as fast as before but barely pulls them down: they stay at VOR until N1 comes within a
  PMOS threshold of VOR and then fall through RPD on about 26 pF (about 0.8 us), so the rail
  sees no step when inverter 1 passes its trip.

  | attempt 3 | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|
  | alone: letgo ontime_ns | 895 | 961 | 956 | 857 |
  | alone: letgo refires | 0 | 0 | 0 | 0 |
  | alone: letgo rise_over_v | 1.58 V | 1.19 V | 0.99 V | 1.65 V |
  | with attempt 2: letgo ontime_ns | 1009 | 1039 | 1032 | 976 |
  | with attempt 2: letgo refires | 0 | 0 | 0 | 0 |
  | with attempt 2: letgo rise_over_v | 0 | 0 | 0 | 0 |
  | with attempt 2: tlp_cross vclamp_v / vgs_min_v | 2.169 / 1.522 V | 2.168 / 1.601 V | 2.492 / 1.707 V | 2.219 / 1.487 V |
  | with attempt 2: vftlp_cross vpeak_v | 4.614 V | 4.543 V | 5.151 V | 4.845 V |
  | with attempt 2: latch check, gates below 1 V after | 1573 ns | 1771 ns | 1798 ns | 1438 ns |

  Alone it still lets go while current flows. With attempt 2 the rail stays at least
  0.25 V below the 1 A clamp voltage after 600 ns, G2 passes 1 V once, smoothly, and no
  locked row moves by more than a few mV (ramp at tt over 8 samples: 0.0276 mA peak, gates
  at most 0.032 V). Under 1 A held for 2 us the rail now rises smoothly to 3.99 V (tt) and
  4.44 V (ff_hot), where the as-built clamp rang up to BVDSS by 740-770 ns. The price is
  that a clamp fired on a powered supply now draws 1.7-1.9 A from it for 1.4-1.8 us instead
  of 0.4-0.6 us, and the latch check still lets go at every corner.
- Status: attempts 2 and 3 together are kept, drawn in the driver and the detector. The
  detector alone now decays more slowly, so its block row det_tau loads TRIG with the two
  holds as the idle clamp does. On the extracted cells (`signoff run signoff/norquad.toml`,
  all four corners) both let-go rows are met (no re-fire, the rail never above its 1 A clamp
  voltage), the on-time under the let-go stress is 969-1,033 ns, every locked row still holds
  (cross_clamp_1a 2.17-2.49 V, cdm_peak 4.64-5.16 V, ramp_gates_off 0.035 V), and the latch
  check, now the project rows latch_release and latch_gates_off (`benches/latch.sp`), lets go
  after 1.39-1.70 us with every gate under 1.2 mV at the end. The driver grew to 130 x 55 um
  and the detector to 107 x 106 um.

## The model's held floor crept above the trip
- Symptom: in `make sweep` the model clamp fired by a 1 us or faster ramp never let go: 0.9 A
  still flowed 10 us after the ramp, where the transistors settled to standby.
- Cause: the fit had scaled R1 and R2 up (to 384 kohm at tt) to reproduce TRIG's slow fired
  decay, which in silicon comes from the drivers' inputs coupling TRIG to VOR, not from
  higher resistors. With 384 kohm against the two 400 kohm holds the model's floor sat at
  0.49 VOR, above its trip at 0.48 VOR, so the model's loop held itself on.
- Fix: R1, R2 and the holds keep their DC values (floor 0.40 VOR, as in silicon); the decay
  and the step set the capacitance from VOR to TRIG (6.2 pF at tt against the MIM's 5.1 pF)
  and TRIG's own. model_agreement stays at 0.55-1.17 % over the four corners.

## Driver fault no longer caught by fires_cross
- Symptom: with the weak inverter-2 NMOS and the hold, the planted driver fault (inverter 2
  on IN) fired the gates a few nanoseconds late instead of never; fires_cross failed by value
  at ss_cold only, and at the other corners the receiver fixture's lag guard voided the run,
  which signoff does not count as caught.
- Fix: the fault is aimed at cdm_peak, which it fails at every corner (6.75-7.17 V against
  6.0 V; `signoff run signoff/norquad.toml`).

## Layout: Metal2 too close to the kit generator's gate bar
- Symptom: 202-204 M2.b errors (0.105-0.15 um against 0.21 um) at both ends of every
  finger in the BigFET and the driver's NMOS (`signoff run signoff/norquad_bigfet.toml`).
- Cause: with `conn_gates 1`, the kit's sg13_hv_nmos generator draws its Metal2 gate bar
  close to the ends of full-length source and drain Metal2 strips. The PMOS (L = 0.4 um)
  lands at exactly 0.21 um and passes.
- Fix: `viasrc 90 viadrn 90` on the NMOS, which pulls the strips back; the BigFET's gate
  bars are widened on Metal2 to carry the gate current.
- Later, the redrawn driver's inverter-2 NMOS (one 2 um finger, L = 10 um) showed two M2.b
  errors beside its gate bus at 90 % (0.195 um against 0.21 um): it is drawn at 80 %
  (`signoff run signoff/norquad_driver.toml`).

## Layout: guard ring ties made wide metal next to the gate bar
- Symptom: M1.e (BigFET) and M1.b/M1.e (driver) errors where the p+ ring is tied to the
  source or to a resistor's guard ring.
- Cause: a wide Metal1 tie merged with the ring's 0.16 um Metal1 line, which runs 0.185 um
  from the gate bar, and the merged shape counts as wide metal.
- Fix: the BigFET's tie stops 0.35 um short of the ring and meets it through 0.2 um necks
  every 2 um. The driver's rppd have no guard ring (`guard 0`), so the NMOS rings are the
  cell's only substrate tie, and RPD's VSS end goes up to the VSS strap on Metal3.

## Layout: Magic's GDS has no EXTBlock over the poly resistors
- Symptom: the first extraction of the detector failed LVS with "the resistor ... has no
  EXTBlock (111/0), so it is no device", and the kit's DRC deck flags the rppd heads.
- Cause: Magic's GDS output leaves that layer out.
- Fix: `layout/add_extblock.py` (KLayout) runs after Magic in the GDS recipe. It draws
  EXTBlock 0.18 um round each poly resistor strip and merges gaps under 0.31 um, as the
  kit's own resistor cells draw it.

## Layout: a GDS written in spite of errors
- Symptom: "202 problems occurred. See feedback entries." in Magic's log, yet a GDS was
  written and make carried on (a script error had left the strip Via2 regions too narrow
  for any cut).
- Cause: Magic writes the GDS whatever its feedback says.
- Fix: the BigFET script deletes its GDS when `feedback count` is above zero, so make
  stops there.

## Extracted BigFETs made the whole-clamp benches 200 times slower
- Symptom: tlp_cross at tt took 3 min 22 s on the extracted cells against 1 s on the
  schematic, and bigfet_path about 48 s a corner against 1.3 s; every row at four corners
  plus the 8-sample ramps would have run for hours.
- Cause: the extraction gives each of the 200 fingers of each BigFET as its own PSP
  instance, 800 in the clamp, where the schematic has one instance with ng = 200.
- Fix: `layout/extract.tcl` extracts the same GDS with Magic and `ext2spice merge
  aggressive`, so parallel fingers become one device with m set to their count, adds
  `pre_layout=0` to every MOS (the kit's models leave out their own overlap and fringe
  estimate then), and keeps every coupling capacitor. The configurations sign off on this
  netlist (`extracted`), and signoff's LVS matches it against the schematic. bigfet_path at
  ss_hot gave 2.882517 V on both netlists, in 0.5 s instead of 43 s; tlp_cross at tt now
  takes 10 s.

## Extraction: capacitance-only nets left the operating point singular
- Symptom: rec_preset, the one stress bench that starts from an operating point, failed
  with "VOR did not start at its 3.6 V preset" and "singular matrix: check node
  xdut.xdet.rrow/a_n3800_n5150#".
- Cause: Magic extracts the body of each rppd segment as a net that only capacitors reach,
  26 in the detector and 2 in the driver.
- Fix: the extraction's netlist step ties each such net to the cell's substrate net through
  1e15 ohm, a DC path only (tests/extract/run.tcl checks it).

## Detector: a point label does not come back as a port
- Symptom: the detector's extraction had no ports on its subcircuit line.
- Cause: its labels were points; read back from the GDS they are not ports.
- Fix: each pin label covers 0.2 x 0.2 um of its metal.

## Detector time constant read too fast
- Symptom: with points at 60 and 260 ns, det_tau read 292 ns at tt.
- Cause: near inverter 1's trip (about 1.6 V) the inverters' Miller capacitance holds TRIG
  on a plateau around 1.2 V, so the decay there is not one exponential.
- Fix: the fit uses 30 and 110 ns, where TRIG stays above the trip at every corner:
  tau_ns 387 (tt) to 625 ns (ss_cold), 265 ns at ff_hot
  (`signoff run signoff/norquad_detector.toml`, extracted).

## vf-TLP gate time measured against a level M11 never reaches
- Symptom: on the extracted cells cdm_peak gave no value at any corner ("the measure t_g1
  found nothing").
- Cause: t_gate_ps timed each gate to 2 V over its source, and at 1 A M11 settles with
  1.53 V of gate drive (tt), so its mark was never met and the deck lost every figure.
- Fix: the gates are timed to 1 V, the rows' fired level (t_gate_ps 354-376 ps at the four
  corners).

## The isolbox knee lost on reset, and pasted into every deck
- Symptom: the three `altermod` lines for the isolbox's solver knee and their comment stood
  in 19 decks, 93 lines in all, one set for each macro instance (design review RV-10).
- Cause: the knee is a change to model cards that live inside each instance of the kit's
  isolbox, so each deck named its own instances. An included `.control` block runs once,
  before the deck's own, and `reset` (paths.sp, ramp_time.sp) reloads the cards without it.
- Fix: `benches/isolbox.spice` holds the list of model cards, the knee and its reason; each
  deck includes it and applies it to its own instances in a three-line loop after every load
  or reset. The 19 benches at tt printed the same 271 figures before and after
  (`signoff sim signoff/norquad.toml BENCH --corner tt --samples 0`, each bench).

## BigFET: a wider drain island gained a column of TopVia1 only at 4.4 um
- Symptom: widening the central drain islands from 2.6 to 4.0 um gave 51 TopVia1 cuts an
  island (3 x 17), short of the 68 that doubling needs (read from the GDS).
- Cause: the TopVia1 region sits 0.45 um inside the island, and Magic places cuts at its own
  pitch with a border, so 3.1 um of via region holds three columns.
- Fix: islands 4.4 um wide, 68 cuts each; the cell grows from 101.6 to 108.8 um wide and
  bigfet_path did not move (2.51-2.88 V, `signoff run signoff/norquad_bigfet.toml`).

## Driver split: the old layout joined two nets only through the other half
- Symptom: reading the one-piece driver before splitting it, OUT (MN2's drain, RPD and RFB)
  reached the PMOS devices only through the PMOS OUT band, and MP2's gate reached N1 only
  through the arm drawn in the NMOS part.
- Cause: in one cell every net could take the shortest way, whichever half it crossed.
- Fix: a Metal4 bar in the NMOS half from MN2's drain to its OUT riser, and an N1 arm along
  the PMOS half's bottom edge. Placed at one origin the two halves reproduce the old cell;
  drv_edge moved by under 0.1 ps (`signoff run signoff/norquad_driver.toml`).

## Extraction: a cell with no substrate tap
- Symptom: `make layout` stopped on the driver's PMOS half with "no NMOS or resistor body to
  find the substrate net".
- Cause: the PMOS half lies wholly in its n-well, and Magic hangs its 16 fF of metal to
  substrate on an untied node that only capacitors reach.
- Fix: the netlist step maps Magic's untied substrate to node 0, as signoff's own extraction
  does (tests/extract/run.tcl, case pex_raw_untied). In the clamp those 16 fF go to the bench
  ground rather than VSS1.

## Steering pair: via cuts out of step where bands meet columns
- Symptom: 29,188 V3.a and V4.a errors, and 8 M1.b and 16 M2.b notches, in the first drawn
  steering pair (`signoff run signoff/norquad_steer.toml`).
- Cause: Magic filled touching wide Via3 and Via4 regions with cuts on different grids, which
  merged into 0.25 x 0.19 um shapes; where two rows' n+ rings meet, the generator stops its
  Metal1 and Metal2 0.1 um short of the shared line.
- Fix: wide via regions are drawn as rows of single cuts on one 0.48 um pitch for the whole
  cell (0.29 um between rows, V3.b1), and Metal1 and Metal2 are drawn straight through along
  the shared ring sides.

## The other supply floated up when only 1 Mohm held it
- Symptom: steer_drop with all four BigFET drains on VDD1 and VDD2 on 1 Mohm alone gave a
  0.72 V VOR drop on the extracted pair (1.06 V on the schematic pair) at tt, over the 0.5 V
  budget, with VDD2 lifted to 1.5 V.
- Cause: the drawn pair couples VDD2 to VDD1 and VOR (MX1's gate, its junctions in the VOR
  well, 2.3 pF of strap to VOR), and with nothing else on VDD2 it follows them up, so MX1,
  whose gate it is, barely turns on. In the clamp VDD2 always carries M21 and M22 with their
  11 pF MIMs.
- Fix: the block benches of the steering pair and of the driver (steer_drop, drv_edge,
  drv_powerup) put one BigFET of each gate net on the other supply, as in the clamp.
  steer_drop gives 0.24-0.37 V at the four corners.

## drv_powerup's guard hid the planted driver fault
- Symptom: with inverter 2 on IN, drv_powerup was voided ("VOR reached only 0.86 V")
  instead of failing by value.
- Cause: the gates had come up and the BigFETs held the rail down; the guard counted any
  low rail as a bad run.
- Fix: the guard voids the run only while the gates stay below half of VOR (cases
  drv_powerup_fired and drv_powerup_held).

## Diode-string trigger: no window over the specification's range
- Symptom: the reference's section V trigger (M diodes from VOR to TRIG in place of C, firing
  when the rail passes M VD + VTH) trips, for M = 5, at 3.35 V at ff_hot and 3.51 V at ss_hot,
  under a 3.6 V supply, and for M = 6 at 5.66 V at ss_cold, over the 5.0 V rows and BVDSS
  (`make dstring`, runs/dstring.txt: kit dpantenna 10 x 10 um, a 10/0.45 um threshold NMOS,
  the clamp's 80 kohm TRIG load).
- Cause: at the 5-8 uA trip current one diode drops 0.59 V hot and 0.84 V cold, and the
  threshold moves from 0.41 V (ff_hot) to 0.62 V (ss_cold), so every M spreads 1.5 V or more
  over the corners, more than the 1.4 V between 3.6 and 5.0 V (design review PR-1).
- Status: not built; listed in signoff/pending (`dstring_variant`) with its best window, M = 5
  at 3.35-4.85 V. A diode string would suit a lower supply, where three diodes clear it with
  margin.

## Steering pair: VOR more than 0.5 V behind VDD1 on the 200 ps edge
- Symptom: steer_drop, moved to the 200 ps edge (design review RV-12), gave 0.507 V at
  ss_cold and 0.535 V at ss_hot with no strap resistance, and 0.508-0.603 V at the four
  corners with the pair's straps in (`signoff sim signoff/norquad_steer.toml steer_drop
  --corner C`, extracted leaves), against 0.5 V.
- Cause: the worst point comes while the cross pair charges the gates (ss_hot: 0.535 V at
  318 ps, VDD1 at its 4.2 V peak, G1 rising through 1.4 V). The block bench holds both
  grounds at 0 V, so every gate takes its whole charge from VOR. In vftlp_cross VSS1 floats
  up to 1.26 V with the edge and carries drv1's gates with it, so VOR gives less (0.459 V at
  ss_hot there, before the straps). The straps then add 108 mohm between VDD1 and the
  drivers' VOR at about 0.5 A.
- Fix: none yet, and the row stays missed. In a copy of the extracted netlist with the cross
  devices at 12,000 um each (m = 600 in place of 400, the same straps and wiring) the drop is
  0.461 V at ss_hot and 0.480 V at ss_cold; a wider pair also grows the cell and its straps,
  which that run leaves out. The bench then got the cross zap's grounds, and the drawn pair
  was widened in three steps (next note).

## det_tau: the drawn drivers fire on the old step, and the old figure read VOR's sag
- Symptom: with the drawn driver halves as TRIG's load and VOR stepped from 0 V to the supply
  as before, both OUTs rose to 0.79 V, the BigFETs (drains on VOR) held VOR there, and
  det_tau read 1,068 ns at tt.
- Cause: a step from 0 V puts TRIG at VOR, above inverter 1's trip, so the drivers fire. The
  old bench tied the holds to ground and left the inverters' outputs free, a state the clamp
  never has. Its two points also fell where the two inverters, near their trip, drew current
  from VOR through the 50 ohm source: VOR sagged 0.25 V between 30 and 110 ns, C carried the
  sag onto TRIG, and the decay looked faster than it is (408 ns between 30 and 70 ns, 276 ns
  between 190 and 230 ns, tt).
- Fix: VOR settles at the supply and then steps 0.5 V. TRIG peaks at 0.43-0.45 V, under
  inverter 1's NMOS threshold, so the drivers stay idle (OUT at most 0.125 V) and the decay
  is one exponential (640-645 ns between any two points from 30 to 390 ns, tt). det_tau is
  622-766 ns at the four corners (`signoff run signoff/norquad_detector.toml`). The old
  hand-copied load on the same step also gives 642 ns at tt, so the longer figure comes from
  the step, not from the drawn load.

## The detector fault is no longer caught by det_tau
- Symptom: with det_tau on the drawn drivers, the planted fault (every R1 and R2 segment at
  half length) reads 390 ns (tt), 446 ns (ss_cold), 464 ns (ss_hot) and 366 ns (ff_hot),
  inside the row's 200-1,000 ns, and `signoff run signoff/norquad_detector.toml` ends
  SIGNOFF FAIL on its faults.
- Cause: halving R1 and R2 takes TRIG's resistance from 80 to 50 kohm (the holds' 200 kohm
  stays in parallel), so tau falls to 0.62 of its value, and the idle figure's low end,
  622 ns, is far from 200 ns. The old figure sat at 268 ns at ff_hot, low enough for the
  halved resistors to pass under 200 ns.
- Fix: the row's floor goes from 200 to 500 ns, about 20 % under the 622 ns that the drawn
  next stage gives at ff_hot, the lowest corner. A detector whose RC has fallen further no
  longer gives the on-time the clamp was sized for. The maximum stays at 1,000 ns, and the
  fault and the design are unchanged. `signoff run signoff/norquad_detector.toml` ends
  SIGNOFF PASS: det_tau 642 ns (tt), 731 ns (ss_cold), 766 ns (ss_hot) and 622 ns (ff_hot),
  extracted leaves, and the fault reads 366-464 ns, outside the row at all four corners.

## Steering pair: a wider cross pair does not bring steer_drop under 0.5 V at ss_cold
- Symptom: steer_drop now carries the cross zap's grounds: VSS2 grounded, VSS1 on the two
  ground-diode leaves (with their straps) and 1 Mohm, and drv1, M11, M21 and the detector's R1
  on VSS1. On the drawn 8,000 um pair it reads 0.480 V (tt), 0.521 V (ss_cold), 0.521 V
  (ss_hot) and 0.451 V (ff_hot) against 0.5 V (`signoff sim signoff/norquad_steer.toml
  steer_drop --corner C`, extracted leaves). VSS1 rides up to 1.26 V at 243 ps (ss_hot, a
  hand rerun of the run folder), as in vftlp_cross.
- Cause: the drop has two peaks. At VDD1's crest, near 300 ps, the cross pair carries the
  drivers' gate charge, and this peak falls as the pair widens (0.521 to 0.460 V at ss_hot).
  The other comes early, at 150-170 ps with VDD1 near 2 V. VSS1 is already at 1.07 V there
  and carries VDD2, MX1's gate, up with it through M21's drain-source MIM and the pair's own
  gate capacitance (VDD2 at 0.84 V at 150 ps with 20 um fingers, 0.94 V with 40 um, ss_cold).
  MX1 then has about 1 V of gate drive, close to its cold threshold, and its gate capacitance
  grows with its width, so the early peak hardly moves. Past 40 um the longer centre column
  (the VOR strap goes from 73 mohm at 20 um to 156 mohm at 50 um) takes back what the width
  gains.
- Attempts: the finger width, with four rows of 100 fingers a side, the centre column, the
  rings and the 184.58 um width kept, and the cell grown in height only. Each size was drawn
  and extracted (`make netlists layout`), its straps taken from the lengths the script prints
  and put in the bench, and run at the four corners as above (VDD1 - VOR in V, extracted
  leaves):

  | fingers | a side | cell box (um) | VDDx / VOR strap | tt | ss_cold | ss_hot | ff_hot |
  |---|---|---|---|---|---|---|---|
  | 20 um, as drawn | 8,000 um | 184.58 x 112.44 | 35 / 73 mohm | 0.480 | 0.521 | 0.521 | 0.451 |
  | 30 um | 12,000 um | 184.58 x 152.44 | 38 / 101 mohm | 0.463 | 0.505 | 0.465 | 0.416 |
  | 40 um | 16,000 um | 184.58 x 192.44 | 43 / 128 mohm | 0.460 | 0.502 | 0.460 | 0.411 |
  | 50 um | 20,000 um | 184.58 x 232.44 | 50 / 156 mohm | 0.463 | 0.505 | 0.463 | 0.415 |

  No size meets 0.5 V at ss_cold, let alone with 20 mV to spare. The block bench has no
  isolbox, whose nBuLay and ring on VDD2 sit over the VSS2 p-well and hold VDD2 down in the
  clamp. A hand rerun of the ss_cold run folder with the kit's isolbox added (236 x 144 um,
  as in the top netlist) gives 0.503 V with 20 um fingers, the same as vftlp_cross there, and
  0.487 V with 40 um fingers.
- Status of the three widths: not kept. The pair stays at 20 um fingers. The early peak
  needs more gate drive for MX1 while VSS1 rises, which the pair's width alone does not give.
- Fourth attempt, the straps as the macro draws them and the isolated p-well in the bench.
  In the macro TopVia1 runs along each of the pair's columns, TopVia2 feeds the VDDx columns
  from beside them, and VOR reaches the drivers on TopMetal1 (a 10.7 um strip down the
  centre column, then the 22.4 um strip over both PMOS halves). The top netlist's straps were
  recomputed from that drawing: 36 mohm on VDD1, 32 on VDD2 and 22 on VOR up to the
  TopMetal1 over the column (was 35, 35 and 73), then 55 mohm down the column and 19 and
  75 mohm on to drv1 and drv2 (was 20 mohm in each PMOS half's band). steer_drop took the
  same straps and drv2's joins, and the kit's isolbox between VSS2, VDD2 and VSS1 at the
  drawn nBuLay's 313.5 x 115.1 um, with its solver knee. The 20 um pair gives 0.463 V (tt),
  0.502 V (ss_cold), 0.470 V (ss_hot) and 0.417 V (ff_hot) (`signoff sim
  signoff/norquad_steer.toml steer_drop --corner C`, extracted leaves), so ss_hot now passes
  and ss_cold misses by 1.6 mV. vftlp_cross on the whole clamp reads 0.463, 0.501, 0.469 and
  0.417 V (`signoff sim signoff/norquad.toml vftlp_cross --corner C`).
  The worst point at ss_cold is the early peak, at 137 ps with VDD1 at 1.50 V and VSS1 at
  0.69 V. The isolbox's p-well junction, on the grounded VSS2, now holds VDD2 at 0.33 V there
  (0.41 V at 150 ps, where it was 0.84 V without it), so MX1 has 1.16 V of gate drive, and it
  still carries VOR's charging current only with 0.5 V across it. The crest peak has fallen
  to 0.37 V. The straps hardly matter this early: hand reruns of the ss_cold run folder give
  0.503 V with the old straps and the isolbox, and 0.519 V with the new straps and no
  isolbox. At 137 ps drv1's and drv2's own VOR sit only 1-2 mV below the measured VOR.
- Status: the straps and the isolbox stay, since they are the clamp as drawn. After four
  recorded attempts the row stays missed at ss_cold by 1.6 mV and is listed with that figure
  in signoff/pending (`norquad_steer:spec:steer_drop`), so `signoff run
  signoff/norquad_steer.toml` ends SIGNOFF OPEN, not PASS. What would close it is more gate
  drive for MX1 while VSS1 rises early in the edge, which is a change of the steering pair's
  circuit, not of its size.

## Macro floorplan, and the cut that keeps it near 0.12 mm2
- Symptom: the leaves alone are 0.093 mm2, and the placement estimate with the isolated
  p-well, its spacings and a channel for the buses came to 0.129 mm2 against the plan's
  0.12 mm2 (design review PR-5). Each BigFET's box is set by its 11 pF MIM, not by its array.
- Plan: the four BigFETs stand in two rows of two, rows by ground (VSS1 south, in the common
  substrate; VSS2 north, in the isolated p-well) and columns by supply (VDD1 west, VDD2
  east). The south row is flipped so that both rows turn their TopMetal1 source bars to the
  channel between them. The cut is that channel: the two ground diodes fill it, and their own
  TopMetal1 bars and plates, bridged to the BigFETs' source bars, are the two ground bands,
  so no area goes to a bus channel. Each ground diode abuts the BigFET of its own body's
  ground on Metal5 and TopMetal1 and keeps 1.84 um from the other (TM1.b), which sets the rows
  38.2 um apart. The supply buses are TopMetal2 sheets over the cells, one a column, so they
  cost no area either. The drivers sit over the north row, drv1 outside and drv2's NMOS half
  inside the isolated p-well, with drv2's PMOS half lifted 3.52 um to let the ring through;
  the steering pair and the detector (flipped, TRIG and VSS2 to the south) take the top.
- Result: the drawn box is 299.0 x 412.5 um = 0.1233 mm2 (`make macro`,
  build/magic/norquad.log), 2.8 % over the budget. The width is set by the top row (steering
  pair 184.6 um and detector 107.0 um side by side), the height by the two BigFET rows, the
  channel, the drivers and the top row. What would close it is the plan's other cut: part of
  each BigFET's MIM units (36 of 28 x 28 um) moved over the steering pair's and the drivers'
  arrays, which would shorten the BigFET rows. It is not drawn; the miss is listed
  (`macro_area`).

## Macro: the placed leaves were missing from the GDS
- Symptom: the first `make macro` wrote a GDS of 2 MB with the top's own shapes and no
  instance (a KLayout listing of build/gds/norquad.gds), after Magic had printed "The box is
  in cell norquad_bigfet, not in the edit cell norquad" for each leaf.
- Cause: the script loaded each leaf to read its box just before placing it, and Magic's
  `getcell` then went to the leaf's own window, not to the macro.
- Fix: every leaf's box is read once, before the macro is loaded; each instance is then
  placed by its box's lower left corner, and the script reads back where Magic put it, so
  that a leaf's own coordinates turn into the macro's through one procedure (`at`). The
  driver halves are placed by their common origin, so they meet on their shared edge
  to the grid.

## Macro: Magic extracted the hierarchical macro in eight minutes
- Symptom: `make build/pex/norquad.spice` took 7 min 51 s, almost all of it in Magic's
  extraction.
- Cause: the macro's TopMetal2 sheets, TopMetal1 bands and ring lie over every leaf, and
  Magic extracts each overlap of parent and child apart.
- Fix: layout/extract.tcl flattens a cell that has instances before it extracts (the leaves
  have none and are unchanged). The flat macro extracts in about 30 s, the same devices and
  nets (LVS matches both ways).

## Macro: the kit's slit, enclosure and spacing rules on the buses
- Symptom: the first DRC of the macro (`signoff run signoff/norquad_macro.toml --only drc`)
  failed Slt.c on TopMetal1 and TopMetal2 (no plate over 30 um wide without slits), TV1.d
  (372 TopVia1 cuts with less than 0.42 um of TopMetal1 round them), M5.f (0.44 um between
  a ground diode's Metal5 and the other ground's BigFET) and, once bridges were cut into
  pieces, TM1.b (notches of 0.64 um).
- Cause: the supply sheets were solid; TopVia1 regions had been drawn on the same outline as
  their TopMetal1, while the kit's cuts sit only 0.1 um inside a TopVia1 region; the channel
  was one ground diode high plus 0.44 um, and a bridge across 0.44 um made either a plate
  over 30 um (solid) or notches (in pieces).
- Fix: the sheets carry 3 x 20 um holes on a 25 um pitch in columns, and their TopVia2
  arrays keep to the metal between the columns; every TopVia1 region lies 0.4 um inside its
  TopMetal1; each ground diode abuts the BigFET of its own body's ground (same net on
  Metal5 and TopMetal1) and keeps 1.84 um from the other, bridged by 8 um pieces 3 um apart;
  the bands across the column gap and under the pins stay under 30 um across.

## tlp_macro: timestep too small at the first step
- Symptom: the first tlp_macro run stopped at 0.2 ps with "Timestep too small ... trouble
  with node vss1" (`signoff sim signoff/norquad_macro.toml tlp_macro --corner tt`), with or
  without the inductors and the isolbox.
- Cause: the generated rails subcircuit had ports VDD1 ... and vdd1 ...: ngspice folds case,
  so each rail's two ends were one node and the macro's inner rails hung on nothing.
- Fix: the inner ports are VDD1_IN and so on. The run then gives 2.13 V at tt.

## Drawn buses: the ground bands narrowed to a source bar beside each diode
- Symptom: with every bus leg of the macro in the top netlist, the VSS1 band from M21 to M11
  read 7.0 sq and the VSS2 band from M12 to M22 7.4 sq, which put the same-domain paths
  (VDD1-VSS1, VDD2-VSS2) near 0.3 ohm of rails at 27 C against the plan's 0.23 ohm.
- Cause: a ground diode is 88.4 um wide and its BigFET 108.8 um, so over the 20.4 um between
  the diode's end and the BigFET's edge each band was only the BigFET's 7 um source bar, 52
  mohm each, two of them on each same-domain path. The space between the rows there held no
  cell.
- Fix: beside each diode, the band of its own ground runs on along the diode's bar, and the
  other ground fills the rest, 1.64 um apart (TM1.b); the first DRC found a 1 um notch
  between the new VSS1 piece and the first bridge, which is filled. Every band keeps 14 um
  or more. The same-domain paths' rails are now 200-205 mohm and 127-128 pH (`make macro`,
  build/magic/norquad.log), the cross paths' 76-81 mohm and 26-28 pH.

## Drawn buses: what they cost on the rows
- Symptom: none; a check of the margin. The plan asks that the buses cost at most 0.5 V of
  cdm_peak at ss_hot.
- Run: vftlp_cross and tlp_cross at ss_hot (`signoff sim signoff/norquad.toml BENCH --corner
  ss_hot`, every leaf extracted) with every bus leg of the top netlist set to 1 uohm and
  0.001 pH, in a scratch copy: cdm_peak 4.49 V and cross_clamp_1a 2.39 V, against 4.54 V and
  2.47 V with the drawn buses. The buses cost 0.06 V and 0.07 V.
- The DR-3 budget for VOR's drop behind VDD1 moved the other way: 0.514 V at ss_cold in
  vftlp_cross with the drawn buses, against 0.501 V with the estimates, so it stays listed
  (`vor_drop_budget`). At ss_hot it reads 0.498 V with the drawn buses and 0.470 V with
  them set to zero.

## Ringing at 2 A into VDD2
- Symptom: `make sweep` with the drawn buses gave VDD2-VSS2 at 2 A 3.73 V at tt (3.13 V for
  VDD1-VSS1), its highest point at 87 ns, and VDD2-VSS1 3.38 V; the model read 18 % low
  there. A hand run of that copy alone (the sweep's deck, `paths` at tt, 2 A) showed VDD2,
  VOR and TRIG swinging by about 1 V through the pulse (VDD2-VSS2 2.66-3.73 V sampled over
  15-99 ns, VOR above VDD2 at times).
- Cause: the steering pair's cross-coupled PMOS is a negative resistance between its two
  supply nodes, and the top netlist now feeds them through the sheets' legs from the pins up
  to the pair (125.7 pH from VDD2, 62.6 pH from VDD1), which with the supplies' and VOR's
  capacitance form a resonator. The same run with only that VDD2 leg's inductance set to
  0.001 pH holds VDD2-VSS2 at 3.125 V from 15 to 99 ns, without ringing.
- Not fixed. The legs are taken as bars alone, which overstates their loop (the VOR route
  back down to the drivers runs under the same sheet); no row stresses VDD2 at 2 A, and at
  1 A and in every row the clamp holds steady. The ways out are a damping resistor or a
  local capacitor at the pair's supply nodes, or a shorter feed from the VDD2 pin, each of
  which costs steer_drop or area; listed as `steer_ringing`.

## Power-down isolation: an open rail floated to 0.32 V when hot
- Symptom: the first `iso_off` run (one domain at 3.6 V, the other off, `signoff sim
  signoff/norquad.toml iso_off --corner C`, every leaf extracted) gave 1.6 nA into the off
  domain at tt and 430 nA at ff_hot, both within their rows, but the off rail open through
  1 Mohm sat at 0.316 V (VDD2 open) and 0.319 V (VDD1 open) at ff_hot, over the 0.3 V of
  iso_open_rail; 0.04 V at ss_hot.
- Cause: the off side's cross PMOS (MX2 with VDD2 off) has its gate on the live supply and
  its source on VOR, which sits on that same supply, so it leaks at Vgs = 0 across 8,000 um.
  The leak barely depends on its drain, so the open rail climbs until the 1 Mohm and the
  BigFETs' own leakage take it all. On the kit's ff models at 105 C, MX2 alone (schematic
  device, drain at 0 V) draws 497 nA, of which 165 nA stays with its gate 0.3 V past zero
  (junction and gate-induced drain leakage, set by width); the rest is channel.
- Attempt 1, the pair's length: at L = 0.45 um MX2 draws 383 nA (0.5 um: 322 nA), enough
  for the row, but the pair's on-resistance rises by an eighth and steer_drop already misses
  by 1.6 mV at ss_cold. Widening it to hold the on-resistance (9,000 um at 0.45 um) brings
  the leak back to 430 nA. Not taken.
- Attempt 2, a gate past zero: the off device's gate is the live supply and its source is
  VOR, which follows that supply with no standing current through MX1, so nothing inside the
  pair can put the gate above VOR short of a charge pump, and a series drop in VOR costs the
  drop budget directly. Not taken.
- Attempt 3, built: an off-rail bleeder for each domain in the steering pair's cell. An
  inverter of the rail on VOR (MPx, 1/10 um, and MNx, 1/1 um) drives MBx (1/4 um) from the
  rail to VSS1, so a dead rail is held at ground while the other is up, and the bleeder is
  off whenever its own supply is above about 0.76 V. The leak now returns to the live
  domain's ground. It sits in the cell's empty corners beside the diode pair; the cell's
  outline is unchanged. At ff_hot the open rail reads 6.6 mV and the current into a rail at
  0 V is unchanged (430 nA); a domain that ramps while the other is up draws at most 32 uA
  through its bleeder before it lets go (schematic devices, ff, 105 C); steer_drop at ss_cold
  reads 0.5017 V against 0.5016 V before.
## Hot plug against on-time: a timed shut-off on the model
- Symptom: a 1 us ramp to 3.6 V behind 2 ohm fires the clamp (0.69-1.43 A, design review
  PR-6), and a trigger fast enough not to fire lets its hold decay in about 0.35 us, short
  of the 450 ns on-time (design review PR-7).
- Cause: TRIG's time constant on a ramp and the hold's decay after a fire come from the same
  R1, R2, holds and C.
- Study: the model carries a timed shut-off as an option (`shutoff=1` on the card, off by
  default). A timer capacitor charges from VOR through rtimer while either gate is up, and a
  device with its gate on the timer pulls TRIG down through roff once the timer passes
  vtimer, so a hold ends rtimer ctimer ln(1 / (1 - vtimer / VOR)) after the fire. Once both
  gates are down the timer discharges through a diode and rreset, and the device lets go of
  TRIG only below vrelease, so it holds TRIG down while the rail recovers from the release.
  With the option off every model deck gives the figures of the model before it, digit for
  digit (tests/model/shutoff.tcl).
- With the timer the hold is made a latch: R1, R2 and the holds put TRIG's floor at 0.6 VOR,
  above the trip (k = 0.468-0.479), so only the timer ends a hold. A timer can only shorten
  a hold that decays by itself, and at a time constant that passes the ramp such a hold is
  already too short. The study then scales R1, R2 and the holds together, by 1.0 down to
  0.15 of their latch values, which keeps the floor and the step that C couples onto TRIG in
  a zap, and moves TRIG's time constant on a ramp from 347-399 ns down to 52-60 ns. The
  timer's RC runs from 0.5 to 3.2 us (ctimer 2 pF, vtimer 1.0 V, vrelease 0.5 V, rreset a
  twentieth of rtimer, roff 1 kohm).
- Result: a window on the model. Every judged row is met at every corner for the scales 0.25
  to 0.6 (TRIG's ramp time constant 87-240 ns) with the timer's RC at 2.0 and 3.2 us, which
  gives an on-time of 1.02-1.98 us under 1 A. Its edges:

| edge | set by | figure past the edge |
|---|---|---|
| ramp time constant at most 240 ns (scale 0.6) | hot plug | 1,130-2,076 mA at scale 1.0 (347-399 ns), against 0.49-0.73 mA at 0.6 |
| ramp time constant at least 87 ns (scale 0.25) | letgo_rail, ss_cold | the rail 0.58-0.59 V over its 1 A clamp voltage at scale 0.15 |
| timer RC at least 2.0 us | letgo_rail, ss_hot | 2.35-3.31 V over at 1.3 us; the other corners pass at 1.3 us |
| timer RC at most | none in the grid | latch_release at most 3.8 us over the grid (ss_cold, 3.2 us), limit 5 us |

  The let-go row, not the 450 ns on-time, sets the timer: its current falls to zero over
  1 us, and a hold that ends before the current has gone lets the rail climb to the source.
  The on-time row alone would take 0.8 us (1.3 us at ss_hot).
- Run: `make shutoff` (runs/shutoff.txt), tt, ss_cold, ss_hot and ff_hot, model with each
  corner's card from the model bench; a 5 x 5 grid a corner, so each edge lies between two
  grid points. The model judges the hot plug on one domain and on both together, the on-time, the stress rows at
  1 A and 2 A, fires_cross, fires_all_four (tt), the 10 us ramp rows, letgo_refires,
  letgo_rail, latch_release and latch_gates_off.
- The hot plug is judged on one domain and on both together. The model first had no
  diode-connected steering pair, so with both supplies ramped together its VOR stayed at
  0 V and it read no fire where the transistors fire at 1.30-1.43 A (make sweep). The model
  now carries the pair (wdiode, the diode pair's width over the cross pair's, 0.025 from the
  steering cell's netlist), reads 1.39-1.55 A there, and the grid above comes from that
  model. Not judged on the model: cdm_peak and cdm_peak_drawn (its gates follow TRIG at
  once, with no driver delay), receiver_vgs, the leakage rows and the mismatch samples.
- What the model leaves out at the hot-plug edge: on a 3 us ramp today's transistors draw
  1.1-2.2 mA where the model reads 0.14-0.24 mA, because TRIG rides between the first
  inverter's NMOS threshold and its trip and that inverter conducts through. A trigger at
  the window's 240 ns edge puts TRIG at about the same level on a 1 us ramp. At 3 us today
  the transistors read 5 to 15 times the model, and that ratio on the model's 0.49-0.73 mA
  would give 2.5-11 mA, so on transistors the hot-plug edge may lie at a shorter time
  constant than the model's 240 ns.
- The model's on-time beside the transistors, with the option off (det_ontime's stress and
  figure, TRIG at half VOR; model/decks/det_ontime.sp on each corner's card, and
  `signoff sim signoff/norquad.toml det_ontime --corner C`, every leaf extracted):

| corner | model | transistors | error |
|---|---|---|---|
| tt | 1,124 ns | 1,165 ns | -3.6 % |
| ss_cold | 1,056 ns | 1,397 ns | -24.5 % |
| ss_hot | 1,150 ns | 1,388 ns | -17.2 % |
| ff_hot | 952 ns | 970 ns | -1.8 % |

  At the ss corners the model's TRIG falls faster while fired (apparent decay 1,055 ns
  against 1,302 ns at ss_cold), and an on-time that creeps up on the hold's floor magnifies
  that; the cause is not found. With a latch and a timer the on-time no longer depends on that
  decay. Against the model's own trip (k VOR, model/decks/ontime.sp) the present hold lasts
  1,524-1,741 ns.
- Next: the shut-off drawn as a variant with its own rows, with the hot plug judged on its
  transistors; the model's window is not enough on its own, for the reason above.
