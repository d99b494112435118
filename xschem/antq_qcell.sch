v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 24 fingers of 2 um at minimum L, in weak to
moderate inversion at the trim for the most gm
per current; junction areas follow the finger
layout with the source on both outer ends} 620 -170 0 0 0.2 0.2 {}
T {C1: 5.4 pF loop capacitor holds the
trimmed gm near half of C(Rw1+Rw2)/(M+L2),
Rw1 and Rw2 the inductor's winding losses} 60 40 0 0 0.2 0.2 {}
T {R2: 350 ohm into the gate capacitance
(about 60 fF) puts a pole near 7.6 GHz, so
the negative conductance falls above the band} 300 40 0 0 0.2 0.2 {}
T {R1: about 50 kohm bias feed,
loads res by only 20 uS and
settles the gate in 0.3 us} 60 -100 0 0 0.2 0.2 {}
T {R3: about 120 ohm from vdd, so the drain sags
under a strong tone and M1's Vds stays rated;
C2 and MC hold the drain at AC ground, since
every ohm left there at 2.44 GHz costs gm} 600 -290 0 0 0.2 0.2 {}
T {C2: 2 pF MIM and MC: 14 x 18 um / 2 um
NMOS under C2, about 6 pF, on the drain} 920 -60 0 0 0.2 0.2 {}
N 0 0 110 0 {}
N 170 0 280 0 {}
N 280 -40 280 0 {}
N 280 -130 280 -100 {}
N 0 -130 280 -130 {}
N 280 0 350 0 {}
N 410 0 540 0 {}
N 580 -200 580 -180 {}
N 580 -120 580 -100 {}
N 580 -100 580 -30 {}
N 580 30 580 120 {}
N 0 120 580 120 {}
N 580 0 610 0 {}
N 610 0 610 200 {}
N 580 -100 740 -100 {}
N 740 -100 900 -100 {}
N 900 -100 900 -30 {}
N 740 -100 740 0 {}
N 740 0 760 0 {}
N 610 200 800 200 {}
N 800 200 900 200 {}
N 800 30 800 200 {}
N 900 30 900 200 {}
N 0 -200 580 -200 {}
N 0 200 610 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
as=9.72p ad=9.12p ps=61.72u pd=57.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 140 0 3 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 0 3 0 {name=R2 w=1u l=1.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 -70 0 0 {name=R1 w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_wire.sym} 230 0 0 0 {name=p1 lab=loop}
C {lab_wire.sym} 480 0 0 0 {name=p2 lab=gate}
C {iopin.sym} 0 0 0 1 {name=p3 lab=res}
C {iopin.sym} 0 120 0 1 {name=p4 lab=tap}
C {iopin.sym} 0 -130 0 1 {name=p5 lab=bias}
C {iopin.sym} 0 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 200 0 1 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 580 -150 0 0 {name=R3 w=2u l=0.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MC l=2u w=252u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
as=53.28p ad=47.88p ps=293.92u pd=257.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -30 0 0 {name=p8 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=p9 lab=vss}
C {lab_wire.sym} 680 -100 0 0 {name=p10 lab=drain}
