# Norquad

Norquad is a cross-domain ESD clamp macro for IHP SG13G2 mixed-signal chips that separate a
3.3 V I/O domain (VDD1, VSS1) from an isolated 3.3 V PLL domain (VDD2, VSS2). It uses the
quad-clamp technique of "Quad-SCR Device for Cross-Domain ESD Protection" (Altolaguirre and
Ker, IEEE Transactions on Electron Devices, 2016): one shared CR trigger, fed from the
higher of the two supplies, fires all four supply-to-ground clamps at once, so a zap between
any supply and either ground finds a direct clamp plus a return through the other ground.
SG13G2 and ngspice have no snapback or SCR model, so each of the reference's SCR paths is an
sg13_hv NMOS BigFET here; a MOSFET conducts as soon as its gate is up, which suits fast
(CDM-like) edges. Its main figure: VDD1-to-VSS2 clamp voltage under 1 A, 100 ns, 10 ns rise.

Status: first cut on schematic transistors at all four signed-off corners; no cell is drawn
yet and the Verilog-A model is not built. Open items: `signoff/pending`.

## Block diagram

```
 VDD1 --+-- norquad_steer: diode pair + cross-coupled PMOS pair --+-- VOR
        |                                                        |
 VDD2 --+--------------------------------------------------------+
                                                                 |
        VOR --- C 5 pF (cap_cmim) --- TRIG --+-- R1 160 k (rppd) --- VSS1     norquad_detector
                                             +-- R2 160 k (rppd) --- VSS2
        TRIG --> drv1 (norquad_driver, ground VSS1) --> G1                   inverter 1 + pull-up,
        TRIG --> drv2 (norquad_driver, ground VSS2) --> G2                   inverter 2 + pull-down

 BigFETs (norquad_bigfet, 3,000 um sg13_hv NMOS + 11 pF D-S MIM each):
   M11 VDD1->VSS1 (G1)   M21 VDD2->VSS1 (G1)   M12 VDD1->VSS2 (G2)   M22 VDD2->VSS2 (G2)
 VSS1 ---- norquad_gnddiode: two diode-connected NMOS, anti-parallel, 3,000 um each ---- VSS2
 VSS2 devices in an isolated p-well (kit isolbox), its ring on VDD2; rails as metal estimates.
```

## Results

Every figure below is from the schematic cells (estimated wire loads, kit junction areas),
none from an extracted layout, made by `signoff run signoff/norquad.toml` (whole, all four
corners) and by the command named in the row at tt. "tt" is 3.3 V and 27 C; powered rows run
at 3.6 V as the specification asks.

| row | limit | figure at tt | worst of tt, ss_cold, ss_hot, ff_hot | from | status | command at tt |
|---|---|---|---|---|---|---|
| cross_clamp_1a (1 A, VDD1-VSS2, 20-100 ns) | <= 5.0 V | 2.17 V | 2.49 V (ss_hot) | schematic | met as cross_clamp_1a_unpowered; locked row pending (tool) | `make tlp` |
| same_clamp_1a (1 A, VDD1-VSS1) | <= 4.5 V | 2.16 V | 2.48 V (ss_hot) | schematic | met as same_clamp_1a_unpowered; locked row pending (tool) | `signoff sim signoff/norquad.toml tlp_same --corner tt` |
| receiver_vgs (VDD2-domain receiver) | <= 5.0 V | 2.18 V | 2.51 V (ss_hot) | schematic | met as receiver_vgs_unpowered; locked row pending (tool) | `make tlp` |
| cdm_peak (1 A, 5 ns, 200 ps rise) | <= 6.0 V | 4.89 V | 5.48 V (ss_hot) | schematic | met as cdm_peak_unpowered; locked row pending (tool) | `signoff sim signoff/norquad.toml vftlp_cross --corner tt` |
| fires_all_four (four zap directions) | >= 1.0 V | 1.52 V | tt only | schematic | met | `signoff sim signoff/norquad.toml fire --corner tt` |
| fires_cross (1 A cross) | >= 1.0 V | 1.52 V | 1.49 V (ff_hot) | schematic | met as fires_cross_unpowered; locked row pending (tool) | `make tlp` |
| ramp_peak (10 us ramp, 8 samples) | <= 5 mA | 0.025 mA | tt only (samples) | schematic | met | `signoff sim signoff/norquad.toml ramp --corner tt` |
| ramp_settle (8 samples) | <= 1 uA | 3.7e-7 uA | tt only (samples) | schematic | met | same |
| ramp_gates_off (8 samples) | <= 0.2 V | 0.024 V | tt only (samples) | schematic | met | same |
| leak_tt (3.6 V, 27 C) | <= 200 nA | 2.7 nA | tt only | schematic | met | `signoff sim signoff/norquad.toml standby --corner tt` |
| leak_ff_hot (3.6 V, 105 C) | <= 20,000 nA | - | 859 nA (ff_hot) | schematic | met | `signoff sim signoff/norquad.toml standby --corner ff_hot` |
| model_agreement | <= 10 % | - | - | - | pending: model not built | - |
| cross_clamp_2a (stretch, 2 A) | <= 6.0 V | 3.07 V | 3.55 V (ss_hot) | schematic | printed (stretch) | `signoff sim signoff/norquad.toml tlp2a_cross --corner tt` |

The locked stress rows stay open with a 'tool:' reason: signoff asks a row whose deck never
uses the corner's supply to say so in its reason, the locked rows carry none, and every
stress starts unpowered. The project's rows `*_unpowered` judge the same figures against the
same limits at every corner until the lock gives those rows that reason.

Recorded outside the rows (`make recorded`, runs/recorded.txt): detector on-time 617 ns at tt
and 555 ns at ff_hot; a zap 10 us after a 1 us power-down clamps at 2.17 V (tt); a zap with
the neighbour domain powered, or with VOR preset to 3.6 V, does not fire before VDD1 passes
BVDSS (design review DR-7; docs/review.md). Crossings of the specification's ranges
(`make crossings`, runs/crossings.txt): worst vftlp peak 5.58 V at ss with bcs passives, 105 C.

## Use

Tools the project needs: `signoff` (the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means everything that failed is on the pending
list), ngspice, xschem, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`.

    make tlp     # the main job: 1 A VDD1-to-VSS2 stress at typical; prints the clamp voltage
    make test    # the tests: build the netlists, run the known-answer tests of the benches'
                 # measurements (tests/measures), then `signoff run` on each configuration in signoff/

Other targets: `make` (leaf netlists from the xschem schematics), `make recorded` and
`make crossings` (records under runs/, outside CI).

## Files

- `cells/`: the five leaf cells as xschem schematics (norquad_steer, norquad_detector,
  norquad_driver, norquad_bigfet, norquad_gnddiode), netlisted by xschem into build/netlist;
  `cells/norquad.spice`, the hand-written top level with the rail resistors and the isolbox.
- `benches/`: plain ngspice decks; `benches/interface.spice` is the receiver fixture,
  `benches/stress.spice` the 50 ohm stress sources.
- `signoff/`: `norquad.limits.toml` (copy of the locked specification), `norquad.toml` (the
  configuration), `pending` (open items).
- `crossings/`: the configuration for the crossing corners run outside CI.
- `tests/faults/`: planted faults, each a patch that signoff applies to a copy.
- `tests/measures/run.py` and `tests/cases/`: known-answer tests of the benches' own
  measurements. Each case is a stand-in for the clamp made of ideal sources with known
  waveforms (unequal values in both orders wherever a bench picks a worst, a clamp that
  never fires, a garbled netlist that must fail); the real deck runs on it under ngspice.
  Known misses are listed in `tests/measures/misses.txt`.
- `docs/review.md`: the review table; `docs/design-notes.md`: design failures met and fixed.
- `.ci/run`: CI, which calls `make test`.
