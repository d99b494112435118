* Tapped inductor model, lumped, placed outside the drawn core
* Terminal capacitance returns to the global ground, which every bench ties to vss.
.subckt ind_tapped p1 p2 p3
.param lhalf=0.8n qhalf=10 fq=2.44g kcouple=0.5 cterm=30f

* two halves, series R for Q = 10 at fq
L1 p1 n1 {lhalf}
R1 n1 p2 {2*3.14159265*fq*lhalf/qhalf}
L2 p2 n2 {lhalf}
R2 n2 p3 {2*3.14159265*fq*lhalf/qhalf}
K12 L1 L2 {kcouple}

* terminal capacitance
C1 p1 0 {cterm}
C2 p2 0 {cterm}
C3 p3 0 {cterm}
.ends ind_tapped
