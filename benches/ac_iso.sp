* ac_iso: coupling and isolation between the domains, both powered at {vdd}/{vdd2}, 1 to 100 MHz
.include ../cells/norquad.spice
.include isolbox.spice

* Two copies of the clamp, both on the same supplies, in one S-parameter analysis:
*   xdut, every pin a 50 ohm port to the board ground (ports 1-4): its admittance matrix
*   xboard, the grounds joined at the board, one port on each supply (ports 5 and 6)
xdut vdd1 vss1 vdd2 vss2 norquad
xboard board_vdd1 0 board_vdd2 0 norquad

* supplies, 2 ohm each
v1 src1 0 {vdd}
r1 src1 vdd1 2
v2 src2 0 {vdd2}
r2 src2 vdd2 2
vb1 board_src1 0 {vdd}
rb1 board_src1 board_vdd1 2
vb2 board_src2 0 {vdd2}
rb2 board_src2 board_vdd2 2

* Each port carries its pin's own DC level, so it draws no bias current. The supplies are
* shunts across the supply ports, which leave the pin-to-pin admittances (Y_i_j, i and j
* apart) as they are: each is the clamp's own, with every other pin held at AC ground.
vp1 vdd1 0 dc {vdd} ac 1 portnum 1 z0 50
vp2 vss1 0 dc 0 ac 1 portnum 2 z0 50
vp3 vdd2 0 dc {vdd2} ac 1 portnum 3 z0 50
vp4 vss2 0 dc 0 ac 1 portnum 4 z0 50
vp5 board_vdd1 0 dc {vdd} ac 1 portnum 5 z0 50
vp6 board_vdd2 0 dc {vdd2} ac 1 portnum 6 z0 50

.control
set num_threads=1
* isolbox solver knees (isolbox.spice)
foreach dut xdut xboard
  foreach knee $isolbox_knees
    altermod {$dut}.{$knee} fc=$isolbox_fc
  end
end

* bias
* The figures hold only in the powered state: gates off, TRIG at its grounds and VOR at
* the supplies. VOR must come within 50 mV of them, which also rejects a bias taken from
* ngspice's transient fallback: VOR creeps up for milliseconds (the standby bench).
op
let vsupply = v(src1)
if v(src2) > vsupply
  let vsupply = v(src2)
end
let vor_drop_v = vsupply - v(xdut.vor)
let board_vor_drop_v = vsupply - v(xboard.vor)
let bias_bad = (vor_drop_v gt 0.05) + (board_vor_drop_v gt 0.05)
let bias_bad = bias_bad + (v(xdut.g1) gt 0.1) + (v(xdut.g2) gt 0.1)
let bias_bad = bias_bad + (v(xboard.g1) gt 0.1) + (v(xboard.g2) gt 0.1)
let bias_bad = bias_bad + (abs(v(xdut.trig)) gt 0.1) + (abs(v(xboard.trig)) gt 0.1)
if bias_bad > 0
  echo "Error: the clamp is not in its powered state at the operating point"
end

* S-parameters, ten points a decade: 1, 10 and 100 MHz are points 0, 10 and 20
sp dec 10 1meg 100meg
let f = real(frequency)
let n = length(f)
let fbad = (n ne 21) + (abs(f[0] / 1e6 - 1) gt 1e-6)
let fbad = fbad + (abs(f[10] / 1e7 - 1) gt 1e-6) + (abs(f[20] / 1e8 - 1) gt 1e-6)
if fbad > 0
  echo "Error: the sweep does not hold 1, 10 and 100 MHz at points 0, 10 and 20"
end

* coupling capacitance at 10 MHz
* Y_i_j is the current into pin i per volt on pin j (ports 1-4: VDD1, VSS1, VDD2, VSS2); a
* capacitance C between them gives -jwC. The clamp is not exactly reciprocal (its drivers
* are biased on), so each figure is the mean of both directions.
let w10 = 2 * pi * f[10]
let y14 = Y_1_4[10] + Y_4_1[10]
let y32 = Y_3_2[10] + Y_2_3[10]
let y13 = Y_1_3[10] + Y_3_1[10]
let y24 = Y_2_4[10] + Y_4_2[10]
let y12 = Y_1_2[10] + Y_2_1[10]
let y34 = Y_3_4[10] + Y_4_3[10]
let c_vdd1_vss2_pf = -1e12 * imag(y14) / (2 * w10)
let c_vdd2_vss1_pf = -1e12 * imag(y32) / (2 * w10)
let c_vdd1_vdd2_pf = -1e12 * imag(y13) / (2 * w10)
let c_vss1_vss2_pf = -1e12 * imag(y24) / (2 * w10)
let c_vdd1_vss1_pf = -1e12 * imag(y12) / (2 * w10)
let c_vdd2_vss2_pf = -1e12 * imag(y34) / (2 * w10)

* each one capacitive, within 2 % both ways
let cbad = (imag(y14) ge 0) + (imag(y32) ge 0) + (imag(y13) ge 0)
let cbad = cbad + (imag(y24) ge 0) + (imag(y12) ge 0) + (imag(y34) ge 0)
let cbad = cbad + (abs(imag(Y_1_4[10] - Y_4_1[10])) gt 0.02 * abs(imag(y14)))
let cbad = cbad + (abs(imag(Y_3_2[10] - Y_2_3[10])) gt 0.02 * abs(imag(y32)))
let cbad = cbad + (abs(imag(Y_1_3[10] - Y_3_1[10])) gt 0.02 * abs(imag(y13)))
let cbad = cbad + (abs(imag(Y_2_4[10] - Y_4_2[10])) gt 0.02 * abs(imag(y24)))
let cbad = cbad + (abs(imag(Y_1_2[10] - Y_2_1[10])) gt 0.02 * abs(imag(y12)))
let cbad = cbad + (abs(imag(Y_3_4[10] - Y_4_3[10])) gt 0.02 * abs(imag(y34)))
let cbad = cbad + (abs(real(y14)) gt 0.1 * abs(imag(y14)))
let cbad = cbad + (abs(real(y32)) gt 0.1 * abs(imag(y32)))
let cbad = cbad + (abs(real(y13)) gt 0.1 * abs(imag(y13)))
let cbad = cbad + (abs(real(y24)) gt 0.1 * abs(imag(y24)))
let cbad = cbad + (abs(real(y12)) gt 0.1 * abs(imag(y12)))
let cbad = cbad + (abs(real(y34)) gt 0.1 * abs(imag(y34)))
if cbad > 0
  echo "Error: a pin-to-pin admittance at 10 MHz is not a capacitance"
end

* isolation
* |S21| from a 50 ohm port on VDD1 to a 50 ohm port on VDD2, the grounds joined at the
* board and each supply's 2 ohm across its port: the share of a wave sent into the I/O
* supply that reaches a 50 ohm receiver on the PLL supply. The 2 ohm shunts set most of
* the figure. With the grounds joined, the BigFET MIMs only load the ports: their coupling
* is c_vdd1_vss2_pf and c_vdd2_vss1_pf, and it acts through each ground pin's impedance.
let iso = db(S_6_5)
let iso_1mhz_db = iso[0]
let iso_10mhz_db = iso[10]
let iso_100mhz_db = iso[20]
* A PLL's integrator asks what ripple on the I/O supply puts on the PLL supply, which its
* own regulator holds (2 ohm here): V(VDD2)/V(VDD1) with no port on VDD2, -Y_6_5/Y_6_6.
let ripple = db(Y_6_5 / Y_6_6)
let ripple_1mhz_db = ripple[0]
let ripple_10mhz_db = ripple[10]
let ripple_100mhz_db = ripple[20]
let ibad = (vecmax(iso) ge 0) + (vecmax(ripple) ge 0)
let ibad = ibad + (vecmin(iso) lt -200) + (vecmin(ripple) lt -200)
if ibad > 0
  echo "Error: an isolation figure is not a loss between 0 and 200 dB"
end

print c_vdd1_vss2_pf c_vdd2_vss1_pf c_vdd1_vdd2_pf c_vss1_vss2_pf c_vdd1_vss1_pf c_vdd2_vss2_pf
print iso_1mhz_db iso_10mhz_db iso_100mhz_db ripple_1mhz_db ripple_10mhz_db ripple_100mhz_db
.endc
.end
