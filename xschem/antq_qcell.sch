v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 24 fingers of 2 um at minimum L run near weak inversion at the trim, for the most gm per current} 0 -140 0 0 0.2 0.2 {}
T {Junction areas follow the finger layout with the source on both outer ends} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.72p ad=9.12p ps=61.72u pd=57.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=tap}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {loop capacitor: 5.4 pF holds the trimmed gm near half of C(R1+R2)/(M+L2)} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=p5 lab=res}
C {lab_pin.sym} 250 30 0 0 {name=p6 lab=loop}
T {roll-off: about 400 ohm into the gate capacitance puts a pole near 5 GHz, so the negative conductance falls above the band} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R2 w=1u l=1.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 0 {name=p7 lab=loop}
C {lab_pin.sym} 450 30 0 0 {name=p8 lab=gate}
T {bias feed: about 50 kohm loads res by only 20 uS and settles the gate in 0.3 us} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 0 0 0 {name=R1 w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -30 0 0 {name=p9 lab=bias}
C {lab_pin.sym} 650 30 0 0 {name=p10 lab=loop}
T {local decoupling of the drain, 2 pF} 800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 0 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 850 30 0 0 {name=p12 lab=vss}
C {iopin.sym} 1000 -200 0 0 {name=p21 lab=res}
C {iopin.sym} 1000 -180 0 0 {name=p22 lab=tap}
C {iopin.sym} 1000 -160 0 0 {name=p23 lab=bias}
C {iopin.sym} 1000 -140 0 0 {name=p24 lab=vdd}
C {iopin.sym} 1000 -120 0 0 {name=p25 lab=vss}
