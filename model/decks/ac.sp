* model fit: capacitances at 1 MHz, biased at the supply
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/norquad.spice
.option method=gear reltol=1e-4

* detector: VOR driven, TRIG and both grounds on meters (C to TRIG; C + VOR's own to the rest)
xdet dvor dtrig 0 0 norquad_detector
vdvor dvor 0 dc {vdd} ac 1
vdtrig dtrig 0 dc 0 ac 0

* VOR's load: the steering pair and both drivers, powered, TRIG low
xsteer ssup ssup svor 0 norquad_steer
xdrv1 svor 0 so1 0 norquad_driver
xdrv2 svor 0 so2 0 norquad_driver
vssup ssup 0 dc {vdd} ac 0
vsvor svor 0 dc {vdd} ac 1

* BigFET drain to source, gate on source
xbig bd 0 0 norquad_bigfet
vbd bd 0 dc {vdd} ac 1

* VDD2's well: iso p-well (VSS2) and substrate (VSS1), as in the top netlist
xiso 0 wn wsub isolbox @ISOLBOX@
vwn wn 0 dc {vdd} ac 1
vwsub wsub 0 dc 0 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_pf = 1e12 * imag(i(vdtrig)) / w
let cdet_pf = -1e12 * imag(i(vdvor)) / w
let cload_pf = -1e12 * imag(i(vsvor)) / w
let cd_pf = -1e12 * imag(i(vbd)) / w
let cw_all_pf = -1e12 * imag(i(vwn)) / w
let cw_vss1_pf = 1e12 * imag(i(vwsub)) / w
print c_pf cdet_pf cload_pf cd_pf cw_all_pf cw_vss1_pf
.endc
.end
