* Stress sources for the Norquad benches: a PWL voltage behind 50 ohm whose open-circuit
* amplitude is 50 ohm x the stress current + the row's limit, so that a clamp meeting its
* limit carries at least the stress current (architecture, section 5).

* 100 ns stress: 0 to full in 12.5 ns (10 ns from 10 to 90 %), full until 100 ns, down in 12.5 ns
.subckt zap_tlp P N amp=55
vz src N pwl(0 0 12.5n {amp} 100n {amp} 112.5n 0)
rz src P 50
.ends zap_tlp

* very fast stress: 0 to full in 250 ps (200 ps from 10 to 90 %), 5 ns wide at half height
.subckt zap_vf P N amp=56
vz src N pwl(0 0 250p {amp} 5n {amp} 5.25n 0)
rz src P 50
.ends zap_vf
