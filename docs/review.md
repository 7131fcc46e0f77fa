# Norquad review table

One row for each finding of the plan's design review (DR-1 to DR-9) and for each case of
the second review of the plan, with the test or run that covers it and its result here.
All figures come from the schematic cells (none is drawn yet), with the kit's models; each
names the command and corner that gave it. "Worst of four" means the signed-off corners tt,
ss_cold, ss_hot and ff_hot, from `signoff run signoff/norquad.toml`.

## Design review of the plan

| id | finding | test or run | result here |
|---|---|---|---|
| DR-1 | power-up race in the driver | row ramp_gates_off (8 seeded samples at tt); ramp bench at ff with wcs passives (`make crossings`, corner ff_wcs_hot) | gate_max_v 0.024 V at tt over 8 samples (limit 0.2 V, target 0.05 V), 0.029 V at ss_cold (`signoff sim signoff/norquad.toml ramp --corner ss_cold`), 0.020 V at ff_wcs_hot and at most 0.029 V over the five crossings (`make crossings`, runs/crossings.txt). A 10 us ramp lifts TRIG only 0.2-0.34 V, below inverter 1's NMOS threshold, so these runs do not reach the race itself: a driver whose pull-up is missing still passes them (seen before the gate pull-down was added, with the pull-up removed in a trial copy: 0.069-0.157 V at ff, still within 0.2 V). |
| DR-2 | the 200 ps edge outruns the gate drive | vftlp_cross at every corner (rows cdm_peak, cdm_peak_unpowered); driver block bench drv_edge | vpeak_v 4.89 V at tt (target 5.0 V), worst of four 5.48 V at ss_hot (limit 6.0 V); t_gate_ps 335 at tt, 370 at ss_hot; drv_edge at tt: inverter 2's output at 2 V after 265 ps (`signoff sim signoff/norquad.toml drv_edge --corner tt`). Met on the schematic. |
| DR-3 | gate charge credited to a parasitic junction | vor_drop_v printed by tlp_cross and vftlp_cross | tlp_cross: at most 0.41 V (ss_cold), within the 0.5 V budget. vftlp_cross: 0.87 V at tt, worst 0.91 V at ss_cold; 0.93 V at the crossing ss_bcs_cold. Budget missed on the 200 ps edge; near the peak the cross pair's channel carries 0.28 A against 1-4 mA in its body junction at tt, so the drop is set by gate drive in the first 150 ps. Open in signoff/pending (vor_drop_budget). |
| DR-4 | gates-fired row against BigFET size | rows fires_cross (as fires_cross_unpowered, every corner) and fires_all_four (tt, four directions) | fires_all_four 1.52 V at tt (limit 1.0 V, target 1.3 V); fires_cross worst of four 1.49 V at ff_hot. BigFET 3,000 um, ground diodes 3,000 um each. Met. |
| DR-5 | model fitted at a bias the clamp never sees | row model_agreement | not built yet: the Verilog-A model comes after the corners and layout (signoff/pending). |
| DR-6 | model's VOR has no memory and a fixed trip | model against transistors on an ff_hot ramp and a preset-VOR zap | not built yet (with the model). The transistor side of the preset-VOR zap is recorded (rec_preset, below). |
| DR-7 | pre-charged VOR delays the trigger | recorded benches rec_neighbour, rec_preset, rec_powerdown (`make recorded`, tt and ff_hot; runs/recorded.txt) | A zap 10 us after a 1 us power-down fires normally: VOR bled to 0.23 V (tt) and 0.005 V (ff_hot), vclamp_v 2.17 / 2.22 V. With the neighbour powered at 3.0 or 3.6 V, or VOR preset to 3.6 V, VDD1 passes BVDSS (5.3 V) 2.3-2.6 ns into the edge with the gates off (Vgs(M12) under 0.01 V): the clamp needs VOR near twice its starting voltage before inverter 1 trips. Outside the specification's rows; open in signoff/pending (dr7_preset_neighbour), to be stated in the datasheet. |
| DR-8 | latch-up and the shared substrate | top netlist carries the kit's isolbox for the VSS2 isolated p-well | isolbox in cells/norquad.spice, 160 x 150 um, iso p-well on VSS2, substrate on VSS1; its ring and nBuLay on VDD2, not VOR (design notes: 22 pF of junction on VOR held VOR 2.8 V below a 200 ps edge). Latch-up itself is not simulated: no model here carries the steering well's parasitic PNPN. The floorplan with the rings waits for the layout. |
| DR-9 | settle figure's reference | row ramp_settle | the ramp bench reads the same one-domain bias's standby current from 130 to 150 us of the same transient; settle_ua at most 3.7e-7 uA at tt over 8 samples (limit 1 uA). Met. |

## Second review of the plan

| case | finding | shortest run | result here |
|---|---|---|---|
| 1 | the receiver fixture holds its driver low through the edge | tlp_cross at tt with the fixture's driver input on VSS1 through 1 Mohm (a hand-edited copy of the deck) | Held: the driver's output was 0.42 V at 5 ns (VDD1 1.5 V) and 1.0 V at 12 ns (VDD1 2.15 V), full only near 50 ns. Fixed: the driver's input sits on VSS1 itself (benches/interface.spice), and tlp_cross fails unless the driver's output stays within 0.25 V of VDD1 wherever its PMOS has 1.5 V of gate drive (tx_lag_v 0.005 V at tt). Here the rail's edge peak stays below the plateau, so rx_vgs_v was 2.17 V either way. |
| 2 | no run crosses slow transistors with small MIM capacitors | vftlp_cross and tlp_cross at ss with bcs passives, -40 and 105 C (`make crossings`, corners ss_bcs_cold and ss_bcs_hot) | Held in direction: at 105 C the small-MIM crossing raises vpeak_v from 5.48 V (ss_hot, wcs) to 5.58 V (ss_bcs_hot), within the 6.0 V limit; cold, 4.85 V against 4.80 V. tlp_cross there: vclamp_v 2.49 V and 2.17 V. Also seen: ss at 3.6 V cold gives the same stress figures as ss_cold (4.80 V), since every stress starts unpowered. The crossings are in crossings/norquad_crossings.toml, run by `make crossings` outside CI. |
