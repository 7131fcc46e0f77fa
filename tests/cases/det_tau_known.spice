* bench: det_tau
* cells: norquad_detector
* Known answer: TRIG decays as 2.5 V exp(-t / 400 ns) from the start, so the fit between
* 30 and 110 ns gives 400 ns and the peak is 2.5 V.
* expect: tau_ns 400
* expect: trig_peak_v 2.5
* Stand-in for the detector: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_detector VOR TRIG VSS1 VSS2
btr TRIG VSS1 v=2.5*exp(-time/400n)
rv VOR VSS1 1k
.ends norquad_detector
