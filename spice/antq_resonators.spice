* antq resonators: the core without its coupling capacitors, so that each resonator can be
* tested alone with all of its own wiring

.subckt antq_resonators res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd vss
xq1 res1 tap1 bias vdd vss antq_qcell
xq2 res2 tap2 bias vdd vss antq_qcell
xbank1 res1 fc0 fc1 fc2 fc3 vdd vss antq_capbank
xbank2 res2 fc0 fc1 fc2 fc3 vdd vss antq_capbank
xdac iref bc0 bc1 bc2 bc3 bc4 bias vdd vss antq_bias

* supply decoupling beside the DAC, 2 x 1.95 pF
xdec1 vdd vss cap_cmim w=55u l=23.6u m=1
xdec2 vdd vss cap_cmim w=55u l=23.6u m=1
.ends antq_resonators
