* antq core: the drawn part of the filter, the resonators, the J-inverter and the detector pair

.subckt antq_core rfin rfout res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 den vdet_in
+ vdet_out vdet_ref vdd vss
xres res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd vss antq_resonators
xjinv rfin res1 res2 rfout antq_jinv
xpdet rfin rfout den vdet_in vdet_out vdet_ref vdd vss antq_pdet
.ends antq_core
