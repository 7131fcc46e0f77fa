* fitted at tt by model/model.tcl (make build/fit/tt/norquad_fit.spice), kept for tests/model/shutoff.tcl
.model norquad_fit norquad ron_11=1.50809 v0_11=1.13299 ron_12=1.37884 v0_12=1.13315 ron_21=1.38404 v0_21=1.13315 ron_22=1.50338 v0_22=1.133 vdsat=0.563628 rdb=1.429 vfb=0.676271 rd12=1.15896 vf12=0.827099 rd21=1.15896 vf21=0.827099 gsteer=0.701069 vtp=0.449351 r1=265362 r2=265362 rfb=397315 k=0.478137 vs=0.00460854 vw=0.025 vtn=0.566159 cvor=1.90773e-11 cd=1.23048e-11 cw_vss1=1.24932e-12 cw_vss2=1.9141e-11 c=6.23202e-12 ctrig=1.23941e-12
