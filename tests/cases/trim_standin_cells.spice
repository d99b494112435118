* Stand-in leaf cells for the trim backend's tests: the filter becomes a 50 ohm series
* attenuator, so |S21| between 50 ohm ports is 20*log10(2/3) = -3.522 dB at every tone.
* V(iref) is 10 uA into 50k || 1meg (0.4762 V) at 27 C.

.subckt antq_qcell res tap bias vdd vss
Rres res vss 1k
Rtap tap vss 1k
.ends antq_qcell

.subckt antq_capbank res f0 f1 f2 f3 vdd vss
Rres res vss 1k
.ends antq_capbank

.subckt antq_bias iref b0 b1 b2 b3 b4 bias vdd vss
Riref iref vss 50k
Rbias bias vss 1meg
.ends antq_bias

.subckt antq_jinv rfin res1 res2 rfout
Rthrough rfin rfout 50
.ends antq_jinv

.subckt antq_pdet rfin rfout den vdet_in vdet_out vdet_ref vdd vss
Rin vdet_in vss 1meg
Rout vdet_out vss 1meg
Rref vdet_ref vss 1meg
.ends antq_pdet
