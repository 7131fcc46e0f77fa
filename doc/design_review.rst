Norquad design review
=====================

Every finding of the plan's design review (DR-1 to DR-9), of the second review of the plan
(cases 1 and 2) and of the review of the first landing (RV-1 to RV-6), with its severity, the
fix or the reason for none, and the test or run that covers it with its result here. High
blocks a row or a release, medium is a real weakness outside the rows, and low is
housekeeping.

Figures come from the whole clamp with the detector, driver and BigFET extracted from their
layouts (capacitance only, ``layout/extract.tcl``) and the steering pair and ground diodes
as schematics, unless a row says otherwise. "Four corners" means tt, ss_cold, ss_hot and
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
       at most 0.046 V (ss_cold_3v6), 0.033 V at ff with wcs passives. A 10 us ramp lifts
       TRIG only 0.2-0.34 V, so these runs do not reach the race itself.
   * - DR-2
     - 200 ps edge outruns the gate drive, the peak runs towards breakdown
     - high
     - BigFET 3,000 um with an 11 pF D-S MIM, inverter 2 PMOS 2,000 um, cross-coupled
       steering (8,000 um each since the first landing)
     - row cdm_peak: 4.64 V at tt, worst 5.16 V at ss_hot (limit 6.0 V); crossings at most
       5.29 V (ss with bcs passives, 105 C). Block row drv_edge (driver configuration):
       317-329 ps to 2 V at the four corners (limit 500 ps).
   * - DR-3
     - gate charge credited to the steering PMOS's p+/n-well junction
     - medium
     - cross-coupled pair carries the charge in its channel; the 0.5 V budget on
       VDDx - VOR is not met on the 200 ps edge and stays listed (``vor_drop_budget``)
     - vor_drop_v: 0.27-0.40 V in tlp_cross, 0.97-1.06 V in vftlp_cross at the four
       corners. The drop is set in the first 150 ps, while VDD1 is below 2.5 V; near the
       peak the cross pair's channel carries the current (design notes).
   * - DR-4
     - BigFET too wide for the gates-fired margin on the cross zap
     - high
     - BigFET and ground diodes at 3,000 um each
     - row fires_all_four: 1.52 V at tt; row fires_cross: worst 1.49 V at ff_hot (limit
       1.0 V)
   * - DR-5
     - model fitted at a bias the clamp never sees
     - high
     - fit on the self-biased path
     - row model_agreement: 0.55-1.17 % at the four corners on the extracted core (limit
       10 %). The ``model`` bench fits each path at 0.75 and 1.25 A on the gate that the
       real steering pair and driver give it, and the M21-M22 return through the BigFET's
       knee; ``make sweep`` (runs/sweep.txt) reruns three currents per path on transistors at
       every corner: within 1.2 % at 1 A and 3 % at 2 A on the supply paths, 5-13 % high at
       0.25 A, and up to 14 % off on the ground-to-ground path.
   * - DR-6
     - model's VOR has no memory and a fixed trip
     - medium
     - VOR as a state charged and bled through the cross-coupled pair (it holds while the
       other supply is up), trip at k VOR with a floor at inverter 1's NMOS threshold
     - ``make dr6`` (runs/dr6.txt), ff_hot: on a 10 us ramp neither model nor transistors
       fire, VOR follows the supply in both, and the model's peak current reads about twice
       the transistors' (no subthreshold steering in the model); with VOR preset to 3.6 V
       neither fires before BVDSS (2.1 ns on the model, 2.6 ns on the transistors).
   * - DR-7
     - a pre-charged VOR delays the trigger
     - medium
     - none in this revision: outside the rows (every stress starts unpowered), stated in
       the datasheet; a trigger per supply would remove it
     - ``make recorded`` (runs/recorded.txt), tt and ff_hot: a zap 10 us after a 1 us
       power-down clamps normally (2.17 V at tt). VOR preset to 3.6 V, or the neighbour
       powered at 3.0 or 3.6 V: VDD1 passes BVDSS 2.3-2.8 ns into the edge with the gates
       off. Listed (``dr7_preset_neighbour``).
   * - DR-8
     - latch-up through the steering well and the shared substrate
     - medium
     - VSS2 devices in the kit's isolbox, ring and nBuLay on VDD2; each drawn cell has one
       substrate tie net
     - read: isolbox in ``cells/norquad.spice``; one tie net per cell in the drawn
       layouts (LVS passes). Latch-up is not simulated, since no model here carries the
       parasitic PNPN. The datasheet's floorplan shows the isolated p-well (226 x 162 um, as
       the top netlist's isolbox now is) and the steering well's rings.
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
       no longer fails fires_cross by value (design notes).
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
     - vftlp_cross: worst 5.16 V at ss_hot, 5.29 V at the ss/bcs crossing (met). Pad
       stems at 27 pH each (TopMetal2, 60 x 20 um): 4.83 V at the pads at tt and 4.97 V
       at ff_hot against 4.64 and 4.78 V without (``rec_stem_l`` in ``make recorded``).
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
     - ``ac_iso`` bench, both domains powered, 1-100 MHz, four corners: 11.5-13.7 pF from
       VDD1 to VSS2 and 12.5-14.9 pF from VDD2 to VSS1; |S21| between 50 ohm ports on the
       two domains -105, -85 and -65 dB at 1, 10 and 100 MHz with the grounds joined.
   * - RV-6
     - stray empty file at the project's root
     - low
     - removed
     - read: ``git ls-files``
