* bench: det_tau
* cells: norquad_detector
* A swapped edge: TRIG rises towards 2.5 V instead of decaying. The bench must fail, not
* print a time constant.
* expect: fails
* expect: tau_ns 0
* Stand-in for the detector: ideal sources with known waveforms (a test case, not the IP).
.subckt norquad_detector VOR TRIG VSS1 VSS2
btr TRIG VSS1 v=2.5*(1-exp(-time/400n))
rv VOR VSS1 1k
.ends norquad_detector
