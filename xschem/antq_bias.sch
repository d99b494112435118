v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN1 MN2: 1:1 input mirror, W=4u L=2u
holds iref near 0.4 V so the source's
1 Mohm takes only 4 %, long L for equal
currents at unequal Vds} -400 -40 0 0 0.2 0.2 {}
T {MR1 to MR5: five unit sources as the
diode, so every output unit carries
iref/5; MT1 to MT5 copy the unit
switch, always on} -400 -330 0 0 0.2 0.2 {}
T {MIP, MIN: inverter for the
switch gates of one bit, small
since it is static} 140 -290 0 0 0.2 0.2 {}
T {MU: unit source W=2u L=4u, 0.5 % current sigma at 2 uA and a high output resistance
MS: series switch W=1u L=0.13u, drops about 20 mV at full scale} 480 -490 0 0 0.2 0.2 {}
T {MD: 6 fingers of the qcell M1 (2u each,
L=0.13u), so each M1 of 24 fingers carries
4x the DAC current and the trim keeps
DAC codes spare at the slow-transistor,
best-case-passive crossing} 2760 50 0 0 0.2 0.2 {}
N -60 110 -20 110 {}
N -140 40 -140 80 {}
N -420 40 -140 40 {}
N -140 40 -60 40 {}
N -60 40 -60 110 {}
N -150 110 -140 110 {}
N -150 110 -150 160 {}
N -150 160 -140 160 {}
N -140 140 -140 160 {}
N -140 160 -140 190 {}
N 20 110 30 110 {}
N 30 110 30 160 {}
N 20 160 30 160 {}
N 20 140 20 160 {}
N 20 160 20 190 {}
N 20 -350 20 -330 {}
N 20 -360 20 -350 {}
N 20 -150 30 -150 {}
N 30 -300 30 -150 {}
N 20 -300 30 -300 {}
N 30 -350 30 -300 {}
N 20 -350 30 -350 {}
N 20 -270 20 -180 {bus=true}
N 20 -120 20 -60 {}
N 20 -60 20 80 {}
N -100 -60 20 -60 {}
N -100 -300 -100 -60 {}
N -100 -420 -100 -300 {}
N -100 -300 -20 -300 {}
N 580 -350 580 -330 {}
N 580 -360 580 -350 {}
N 580 -150 590 -150 {}
N 590 -300 590 -150 {}
N 580 -300 590 -300 {}
N 590 -350 590 -300 {}
N 580 -350 590 -350 {}
N 580 -270 580 -180 {}
N 500 -420 500 -300 {}
N 500 -300 540 -300 {}
N 580 -120 580 20 {}
N 340 -150 340 -90 {}
N 380 -150 380 -120 {}
N 380 -210 390 -210 {}
N 390 -260 390 -210 {}
N 380 -260 390 -260 {}
N 380 -260 380 -240 {}
N 380 -270 380 -260 {}
N 380 -90 390 -90 {}
N 390 -90 390 -40 {}
N 380 -40 390 -40 {}
N 380 -60 380 -40 {}
N 380 -40 380 -30 {}
N 380 -150 540 -150 {}
N 260 -150 340 -150 {}
N 1040 -350 1040 -330 {}
N 1040 -360 1040 -350 {}
N 1040 -150 1050 -150 {}
N 1050 -300 1050 -150 {}
N 1040 -300 1050 -300 {}
N 1050 -350 1050 -300 {}
N 1040 -350 1050 -350 {}
N 1040 -270 1040 -180 {bus=true}
N 960 -420 960 -300 {}
N 960 -300 1000 -300 {}
N 1040 -120 1040 20 {}
N 800 -150 800 -90 {}
N 840 -150 840 -120 {}
N 840 -210 850 -210 {}
N 850 -260 850 -210 {}
N 840 -260 850 -260 {}
N 840 -260 840 -240 {}
N 840 -270 840 -260 {}
N 840 -90 850 -90 {}
N 850 -90 850 -40 {}
N 840 -40 850 -40 {}
N 840 -60 840 -40 {}
N 840 -40 840 -30 {}
N 840 -150 1000 -150 {}
N 720 -150 800 -150 {}
N 1500 -350 1500 -330 {}
N 1500 -360 1500 -350 {}
N 1500 -150 1510 -150 {}
N 1510 -300 1510 -150 {}
N 1500 -300 1510 -300 {}
N 1510 -350 1510 -300 {}
N 1500 -350 1510 -350 {}
N 1500 -270 1500 -180 {bus=true}
N 1420 -420 1420 -300 {}
N 1420 -300 1460 -300 {}
N 1500 -120 1500 20 {}
N 1260 -150 1260 -90 {}
N 1300 -150 1300 -120 {}
N 1300 -210 1310 -210 {}
N 1310 -260 1310 -210 {}
N 1300 -260 1310 -260 {}
N 1300 -260 1300 -240 {}
N 1300 -270 1300 -260 {}
N 1300 -90 1310 -90 {}
N 1310 -90 1310 -40 {}
N 1300 -40 1310 -40 {}
N 1300 -60 1300 -40 {}
N 1300 -40 1300 -30 {}
N 1300 -150 1460 -150 {}
N 1180 -150 1260 -150 {}
N 1960 -350 1960 -330 {}
N 1960 -360 1960 -350 {}
N 1960 -150 1970 -150 {}
N 1970 -300 1970 -150 {}
N 1960 -300 1970 -300 {}
N 1970 -350 1970 -300 {}
N 1960 -350 1970 -350 {}
N 1960 -270 1960 -180 {bus=true}
N 1880 -420 1880 -300 {}
N 1880 -300 1920 -300 {}
N 1960 -120 1960 20 {}
N 1720 -150 1720 -90 {}
N 1760 -150 1760 -120 {}
N 1760 -210 1770 -210 {}
N 1770 -260 1770 -210 {}
N 1760 -260 1770 -260 {}
N 1760 -260 1760 -240 {}
N 1760 -270 1760 -260 {}
N 1760 -90 1770 -90 {}
N 1770 -90 1770 -40 {}
N 1760 -40 1770 -40 {}
N 1760 -60 1760 -40 {}
N 1760 -40 1760 -30 {}
N 1760 -150 1920 -150 {}
N 1640 -150 1720 -150 {}
N 2420 -350 2420 -330 {}
N 2420 -360 2420 -350 {}
N 2420 -150 2430 -150 {}
N 2430 -300 2430 -150 {}
N 2420 -300 2430 -300 {}
N 2430 -350 2430 -300 {}
N 2420 -350 2430 -350 {}
N 2420 -270 2420 -180 {bus=true}
N 2340 -420 2340 -300 {}
N 2340 -300 2380 -300 {}
N 2420 -120 2420 20 {}
N 2180 -150 2180 -90 {}
N 2220 -150 2220 -120 {}
N 2220 -210 2230 -210 {}
N 2230 -260 2230 -210 {}
N 2220 -260 2230 -260 {}
N 2220 -260 2220 -240 {}
N 2220 -270 2220 -260 {}
N 2220 -90 2230 -90 {}
N 2230 -90 2230 -40 {}
N 2220 -40 2230 -40 {}
N 2220 -60 2220 -40 {}
N 2220 -40 2220 -30 {}
N 2220 -150 2380 -150 {}
N 2100 -150 2180 -150 {}
N 1880 -420 2340 -420 {}
N 2620 20 2660 20 {}
N 2660 20 2860 20 {}
N 2660 20 2660 50 {}
N 2620 20 2620 80 {}
N 2660 160 2660 190 {}
N 2660 80 2670 80 {}
N 2670 80 2670 160 {}
N 2660 160 2670 160 {}
N 20 190 2660 190 {}
N -100 110 -60 110 {}
N -420 190 -140 190 {}
N -140 190 20 190 {}
N -100 -420 500 -420 {}
N 380 -180 380 -150 {}
N 340 -210 340 -150 {}
N 500 -420 960 -420 {}
N 580 20 1040 20 {}
N 840 -180 840 -150 {}
N 800 -210 800 -150 {}
N 960 -420 1420 -420 {}
N 1040 20 1500 20 {}
N 1300 -180 1300 -150 {}
N 1260 -210 1260 -150 {}
N 1420 -420 1880 -420 {}
N 1500 20 1960 20 {}
N 1760 -180 1760 -150 {}
N 1720 -210 1720 -150 {}
N 1960 20 2420 20 {}
N 2220 -180 2220 -150 {}
N 2180 -210 2180 -150 {}
N 2420 20 2620 20 {}
N 2660 110 2660 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 110 0 1 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MR[5..1] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MT[5..1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 80 0 0 {name=MD l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.88p ad=2.28p ps=18.88u pd=14.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -210 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -90 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MU0_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MS0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -210 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -90 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -300 0 0 {name=MU1_[2..1] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -150 0 0 {name=MS1_[2..1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -210 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -90 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 0 {name=MU2_[4..1] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -150 0 0 {name=MS2_[4..1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -210 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -90 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -300 0 0 {name=MU3_[8..1] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -150 0 0 {name=MS3_[8..1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -210 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -90 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MU4_[16..1] l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=MS4_[16..1] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -360 0 0 {name=p1 lab=vdd}
C {lab_wire.sym} 20 -225 0 0 {name=p2 lab=ref[5..1]}
C {lab_pin.sym} -20 -150 0 0 {name=p3 lab=vss}
C {lab_wire.sym} -100 -120 0 0 {name=p4 lab=pgate}
C {lab_pin.sym} 580 -360 0 0 {name=p5 lab=vdd}
C {lab_wire.sym} 580 -225 0 0 {name=p6 lab=u0_1}
C {lab_pin.sym} 380 -270 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 380 -30 0 0 {name=p8 lab=vss}
C {lab_wire.sym} 460 -150 0 0 {name=p9 lab=b0_n}
C {lab_pin.sym} 1040 -360 0 0 {name=p10 lab=vdd}
C {lab_wire.sym} 1040 -225 0 0 {name=p11 lab=u1_[2..1]}
C {lab_pin.sym} 840 -270 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 840 -30 0 0 {name=p13 lab=vss}
C {lab_wire.sym} 920 -150 0 0 {name=p14 lab=b1_n}
C {lab_pin.sym} 1500 -360 0 0 {name=p15 lab=vdd}
C {lab_wire.sym} 1500 -225 0 0 {name=p16 lab=u2_[4..1]}
C {lab_pin.sym} 1300 -270 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 1300 -30 0 0 {name=p18 lab=vss}
C {lab_wire.sym} 1380 -150 0 0 {name=p19 lab=b2_n}
C {lab_pin.sym} 1960 -360 0 0 {name=p20 lab=vdd}
C {lab_wire.sym} 1960 -225 0 0 {name=p21 lab=u3_[8..1]}
C {lab_pin.sym} 1760 -270 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 1760 -30 0 0 {name=p23 lab=vss}
C {lab_wire.sym} 1840 -150 0 0 {name=p24 lab=b3_n}
C {lab_pin.sym} 2420 -360 0 0 {name=p25 lab=vdd}
C {lab_wire.sym} 2420 -225 0 0 {name=p26 lab=u4_[16..1]}
C {lab_pin.sym} 2220 -270 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 2220 -30 0 0 {name=p28 lab=vss}
C {lab_wire.sym} 2300 -150 0 0 {name=p29 lab=b4_n}
C {iopin.sym} -420 40 0 1 {name=p30 lab=iref}
C {iopin.sym} 260 -150 0 1 {name=p31 lab=b0}
C {iopin.sym} 720 -150 0 1 {name=p32 lab=b1}
C {iopin.sym} 1180 -150 0 1 {name=p33 lab=b2}
C {iopin.sym} 1640 -150 0 1 {name=p34 lab=b3}
C {iopin.sym} 2100 -150 0 1 {name=p35 lab=b4}
C {iopin.sym} 2860 20 0 0 {name=p36 lab=bias}
C {iopin.sym} -420 -480 0 1 {name=p37 lab=vdd}
C {iopin.sym} -420 190 0 1 {name=p38 lab=vss}
