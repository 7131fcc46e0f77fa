* det_tau: the detector alone, TRIG's decay after a 10 ns step of VOR to the supply
.option method=gear reltol=1e-4

xdut vor trig 0 0 norquad_detector

* VOR from 0 V to the supply through 50 ohm, linear in 12.5 ns (10 ns from 10 to 90 %)
vs src 0 pwl(0 0 12.5n {vdd})
rs src vor 50

* next stage: inverter 1 of drv1 and of drv2, supplied from VOR, outputs unloaded
xp1 out1 trig vor vor sg13_hv_pmos w=600u l=0.4u ng=30
xn1 out1 trig 0 0 sg13_hv_nmos w=200u l=0.45u ng=10
xp2 out2 trig vor vor sg13_hv_pmos w=600u l=0.4u ng=30
xn2 out2 trig 0 0 sg13_hv_nmos w=200u l=0.45u ng=10

* the holds of drv1 and drv2 with OUT low (drivers idle), each 12 rppd segments of
* 1 x 128.6 um as the driver's RFB. Once the clamp fires, OUT is at VOR and the holds pull
* TRIG up, which makes the decay in the clamp longer by design.
xh1_0 trig h1_1 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_1 h1_1 h1_2 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_2 h1_2 h1_3 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_3 h1_3 h1_4 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_4 h1_4 h1_5 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_5 h1_5 h1_6 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_6 h1_6 h1_7 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_7 h1_7 h1_8 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_8 h1_8 h1_9 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_9 h1_9 h1_10 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_10 h1_10 h1_11 0 rppd w=1e-6 l=128.6e-6 b=0
xh1_11 h1_11 0 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_0 trig h2_1 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_1 h2_1 h2_2 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_2 h2_2 h2_3 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_3 h2_3 h2_4 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_4 h2_4 h2_5 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_5 h2_5 h2_6 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_6 h2_6 h2_7 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_7 h2_7 h2_8 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_8 h2_8 h2_9 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_9 h2_9 h2_10 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_10 h2_10 h2_11 0 rppd w=1e-6 l=128.6e-6 b=0
xh2_11 h2_11 0 0 rppd w=1e-6 l=128.6e-6 b=0

.control
set num_threads=1
save v(vor) v(trig)
* every node starts at 0 V
tran 100p 400n 0 2n uic
meas tran trig_peak_v max v(trig) from=0 to=100n
* Two points well after the edge and above inverter 1's trip at every corner. Near the
* trip the inverters' Miller capacitance holds TRIG on a plateau, which is no RC decay.
meas tran trig30_v find v(trig) at=30n
meas tran trig110_v find v(trig) at=110n
* tau_ns stays unset, and the run fails, unless both points were read and TRIG decays
if trig30_v > trig110_v
  if trig110_v > 0
    let tau_ns = (110 - 30) / ln(trig30_v / trig110_v)
  end
end
print tau_ns trig_peak_v trig30_v trig110_v
.endc
.end
