# Norquad design notes

Each design failure met while building Norquad: what was seen, why, and what changed.
Figures name the run that gave them; all are from the schematic (no cell is drawn yet).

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

## The clamp rings while it lets go at ff_hot
- Symptom: in det_ontime (1 A held for 2 us) at ff_hot, once TRIG falls to inverter 1's
  trip the clamp oscillates at about 1 GHz between 540 and 578 ns, VDD1 swinging 2.5-5 V,
  and the solver crawls through it.
- Cause: the trip is a threshold on a slowly decaying TRIG, with the gate drive feeding
  back on VOR and TRIG through the rail; no hysteresis.
- Status: far outside the 100 ns stress; det_ontime stops its analysis once G2 has fallen
  below 1 V. Listed in signoff/pending for the driver's next revision.
