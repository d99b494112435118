* antq macro: the core and its two tapped inductors

.subckt antq rfin rfout iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 den vdet_in vdet_out vdet_ref vdd vss
xcore rfin rfout res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 den vdet_in vdet_out
+ vdet_ref vdd vss antq_core
xind1 res1 tap1 vss ind_tapped
xind2 res2 tap2 vss ind_tapped
.ends antq
