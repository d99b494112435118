v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN1 MN2: 1:1 input mirror, W=4u L=2u holds iref near 0.4 V so
the source's 1 Mohm takes only 4 %, long L for equal currents at
unequal Vds} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -430 0 1 {name=p1 lab=iref}
C {lab_pin.sym} -20 -400 0 0 {name=p2 lab=iref}
C {lab_pin.sym} 20 -370 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -430 0 1 {name=p5 lab=pgate}
C {lab_pin.sym} 180 -400 0 0 {name=p6 lab=iref}
C {lab_pin.sym} 220 -370 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=p8 lab=vss}
T {MR1 to MR5: five unit sources as the diode, so every output unit
carries iref/5; MT1 to MT5 copy the unit switch, always on} 400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MR1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -430 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=p10 lab=pgate}
C {lab_pin.sym} 420 -370 0 1 {name=p11 lab=ref1}
C {lab_pin.sym} 420 -400 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -310 0 1 {name=p13 lab=ref1}
C {lab_pin.sym} 380 -280 0 0 {name=p14 lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=p15 lab=pgate}
C {lab_pin.sym} 420 -280 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MR2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -430 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 540 -400 0 0 {name=p18 lab=pgate}
C {lab_pin.sym} 580 -370 0 1 {name=p19 lab=ref2}
C {lab_pin.sym} 580 -400 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -280 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -310 0 1 {name=p21 lab=ref2}
C {lab_pin.sym} 540 -280 0 0 {name=p22 lab=vss}
C {lab_pin.sym} 580 -250 0 1 {name=p23 lab=pgate}
C {lab_pin.sym} 580 -280 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=MR3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -430 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 700 -400 0 0 {name=p26 lab=pgate}
C {lab_pin.sym} 740 -370 0 1 {name=p27 lab=ref3}
C {lab_pin.sym} 740 -400 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -280 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -310 0 1 {name=p29 lab=ref3}
C {lab_pin.sym} 700 -280 0 0 {name=p30 lab=vss}
C {lab_pin.sym} 740 -250 0 1 {name=p31 lab=pgate}
C {lab_pin.sym} 740 -280 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MR4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -430 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 860 -400 0 0 {name=p34 lab=pgate}
C {lab_pin.sym} 900 -370 0 1 {name=p35 lab=ref4}
C {lab_pin.sym} 900 -400 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -280 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -310 0 1 {name=p37 lab=ref4}
C {lab_pin.sym} 860 -280 0 0 {name=p38 lab=vss}
C {lab_pin.sym} 900 -250 0 1 {name=p39 lab=pgate}
C {lab_pin.sym} 900 -280 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=MR5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -430 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=p42 lab=pgate}
C {lab_pin.sym} 1060 -370 0 1 {name=p43 lab=ref5}
C {lab_pin.sym} 1060 -400 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -280 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 -310 0 1 {name=p45 lab=ref5}
C {lab_pin.sym} 1020 -280 0 0 {name=p46 lab=vss}
C {lab_pin.sym} 1060 -250 0 1 {name=p47 lab=pgate}
C {lab_pin.sym} 1060 -280 0 1 {name=p48 lab=vdd}
T {MD: 8 fingers of the qcell M1 (2u each, L=0.13u), so each M1 of 24 fingers
carries 3x the DAC current and the trim lands near mid-code} 1400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MD l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -430 0 1 {name=p49 lab=bias}
C {lab_pin.sym} 1380 -400 0 0 {name=p50 lab=bias}
C {lab_pin.sym} 1420 -370 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=p52 lab=vss}
T {MIP0 MIN0: inverter for the bit-0 switch gates, small since it
is static} -700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -30 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} -620 0 0 0 {name=p58 lab=b0}
C {lab_pin.sym} -580 30 0 1 {name=p59 lab=b0_n}
C {lab_pin.sym} -580 0 0 1 {name=p60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 120 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 90 0 1 {name=p61 lab=b0_n}
C {lab_pin.sym} -620 120 0 0 {name=p62 lab=b0}
C {lab_pin.sym} -580 150 0 1 {name=p63 lab=vss}
C {lab_pin.sym} -580 120 0 1 {name=p64 lab=vss}
T {bit 0: MU0_1 unit source W=2u L=4u, 0.5 % current sigma at 2 uA
and a high output resistance, switch MS0_1 W=1u L=0.13u drops
about 20 mV at full scale} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU0_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p66 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=p67 lab=u0_1}
C {lab_pin.sym} 20 0 0 1 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MS0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=p69 lab=u0_1}
C {lab_pin.sym} -20 120 0 0 {name=p70 lab=b0_n}
C {lab_pin.sym} 20 150 0 1 {name=p71 lab=bias}
C {lab_pin.sym} 20 120 0 1 {name=p72 lab=vdd}
T {MIP1 MIN1: inverter for the bit-1 switch gates, small since it
is static} -700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 270 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} -620 300 0 0 {name=p74 lab=b1}
C {lab_pin.sym} -580 330 0 1 {name=p75 lab=b1_n}
C {lab_pin.sym} -580 300 0 1 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 390 0 1 {name=p77 lab=b1_n}
C {lab_pin.sym} -620 420 0 0 {name=p78 lab=b1}
C {lab_pin.sym} -580 450 0 1 {name=p79 lab=vss}
C {lab_pin.sym} -580 420 0 1 {name=p80 lab=vss}
T {bit 1: MU1_1 to MU1_2 unit sources W=2u L=4u, 0.5 % current
sigma at 2 uA and a high output resistance, switches MS1_1 to
MS1_2 W=1u L=0.13u drop about 20 mV at full scale} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MU1_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=p82 lab=pgate}
C {lab_pin.sym} 20 330 0 1 {name=p83 lab=u1_1}
C {lab_pin.sym} 20 300 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MS1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 1 {name=p85 lab=u1_1}
C {lab_pin.sym} -20 420 0 0 {name=p86 lab=b1_n}
C {lab_pin.sym} 20 450 0 1 {name=p87 lab=bias}
C {lab_pin.sym} 20 420 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MU1_2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 270 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 140 300 0 0 {name=p90 lab=pgate}
C {lab_pin.sym} 180 330 0 1 {name=p91 lab=u1_2}
C {lab_pin.sym} 180 300 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 420 0 0 {name=MS1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 390 0 1 {name=p93 lab=u1_2}
C {lab_pin.sym} 140 420 0 0 {name=p94 lab=b1_n}
C {lab_pin.sym} 180 450 0 1 {name=p95 lab=bias}
C {lab_pin.sym} 180 420 0 1 {name=p96 lab=vdd}
T {MIP2 MIN2: inverter for the bit-2 switch gates, small since it
is static} -700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 570 0 1 {name=p97 lab=vdd}
C {lab_pin.sym} -620 600 0 0 {name=p98 lab=b2}
C {lab_pin.sym} -580 630 0 1 {name=p99 lab=b2_n}
C {lab_pin.sym} -580 600 0 1 {name=p100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 720 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 690 0 1 {name=p101 lab=b2_n}
C {lab_pin.sym} -620 720 0 0 {name=p102 lab=b2}
C {lab_pin.sym} -580 750 0 1 {name=p103 lab=vss}
C {lab_pin.sym} -580 720 0 1 {name=p104 lab=vss}
T {bit 2: MU2_1 to MU2_4 unit sources W=2u L=4u, 0.5 % current
sigma at 2 uA and a high output resistance, switches MS2_1 to
MS2_4 W=1u L=0.13u drop about 20 mV at full scale} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MU2_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=p105 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=p106 lab=pgate}
C {lab_pin.sym} 20 630 0 1 {name=p107 lab=u2_1}
C {lab_pin.sym} 20 600 0 1 {name=p108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MS2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 690 0 1 {name=p109 lab=u2_1}
C {lab_pin.sym} -20 720 0 0 {name=p110 lab=b2_n}
C {lab_pin.sym} 20 750 0 1 {name=p111 lab=bias}
C {lab_pin.sym} 20 720 0 1 {name=p112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MU2_2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 570 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 140 600 0 0 {name=p114 lab=pgate}
C {lab_pin.sym} 180 630 0 1 {name=p115 lab=u2_2}
C {lab_pin.sym} 180 600 0 1 {name=p116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 720 0 0 {name=MS2_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 690 0 1 {name=p117 lab=u2_2}
C {lab_pin.sym} 140 720 0 0 {name=p118 lab=b2_n}
C {lab_pin.sym} 180 750 0 1 {name=p119 lab=bias}
C {lab_pin.sym} 180 720 0 1 {name=p120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MU2_3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 570 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=p122 lab=pgate}
C {lab_pin.sym} 340 630 0 1 {name=p123 lab=u2_3}
C {lab_pin.sym} 340 600 0 1 {name=p124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MS2_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 690 0 1 {name=p125 lab=u2_3}
C {lab_pin.sym} 300 720 0 0 {name=p126 lab=b2_n}
C {lab_pin.sym} 340 750 0 1 {name=p127 lab=bias}
C {lab_pin.sym} 340 720 0 1 {name=p128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MU2_4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 570 0 1 {name=p129 lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=p130 lab=pgate}
C {lab_pin.sym} 500 630 0 1 {name=p131 lab=u2_4}
C {lab_pin.sym} 500 600 0 1 {name=p132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 720 0 0 {name=MS2_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 690 0 1 {name=p133 lab=u2_4}
C {lab_pin.sym} 460 720 0 0 {name=p134 lab=b2_n}
C {lab_pin.sym} 500 750 0 1 {name=p135 lab=bias}
C {lab_pin.sym} 500 720 0 1 {name=p136 lab=vdd}
T {MIP3 MIN3: inverter for the bit-3 switch gates, small since it
is static} -700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 870 0 1 {name=p137 lab=vdd}
C {lab_pin.sym} -620 900 0 0 {name=p138 lab=b3}
C {lab_pin.sym} -580 930 0 1 {name=p139 lab=b3_n}
C {lab_pin.sym} -580 900 0 1 {name=p140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1020 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 990 0 1 {name=p141 lab=b3_n}
C {lab_pin.sym} -620 1020 0 0 {name=p142 lab=b3}
C {lab_pin.sym} -580 1050 0 1 {name=p143 lab=vss}
C {lab_pin.sym} -580 1020 0 1 {name=p144 lab=vss}
T {bit 3: MU3_1 to MU3_8 unit sources W=2u L=4u, 0.5 % current
sigma at 2 uA and a high output resistance, switches MS3_1 to
MS3_8 W=1u L=0.13u drop about 20 mV at full scale} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MU3_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=p145 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=p146 lab=pgate}
C {lab_pin.sym} 20 930 0 1 {name=p147 lab=u3_1}
C {lab_pin.sym} 20 900 0 1 {name=p148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MS3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=p149 lab=u3_1}
C {lab_pin.sym} -20 1020 0 0 {name=p150 lab=b3_n}
C {lab_pin.sym} 20 1050 0 1 {name=p151 lab=bias}
C {lab_pin.sym} 20 1020 0 1 {name=p152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=MU3_2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 870 0 1 {name=p153 lab=vdd}
C {lab_pin.sym} 140 900 0 0 {name=p154 lab=pgate}
C {lab_pin.sym} 180 930 0 1 {name=p155 lab=u3_2}
C {lab_pin.sym} 180 900 0 1 {name=p156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1020 0 0 {name=MS3_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 990 0 1 {name=p157 lab=u3_2}
C {lab_pin.sym} 140 1020 0 0 {name=p158 lab=b3_n}
C {lab_pin.sym} 180 1050 0 1 {name=p159 lab=bias}
C {lab_pin.sym} 180 1020 0 1 {name=p160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 900 0 0 {name=MU3_3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 870 0 1 {name=p161 lab=vdd}
C {lab_pin.sym} 300 900 0 0 {name=p162 lab=pgate}
C {lab_pin.sym} 340 930 0 1 {name=p163 lab=u3_3}
C {lab_pin.sym} 340 900 0 1 {name=p164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1020 0 0 {name=MS3_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 990 0 1 {name=p165 lab=u3_3}
C {lab_pin.sym} 300 1020 0 0 {name=p166 lab=b3_n}
C {lab_pin.sym} 340 1050 0 1 {name=p167 lab=bias}
C {lab_pin.sym} 340 1020 0 1 {name=p168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 900 0 0 {name=MU3_4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 870 0 1 {name=p169 lab=vdd}
C {lab_pin.sym} 460 900 0 0 {name=p170 lab=pgate}
C {lab_pin.sym} 500 930 0 1 {name=p171 lab=u3_4}
C {lab_pin.sym} 500 900 0 1 {name=p172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1020 0 0 {name=MS3_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 990 0 1 {name=p173 lab=u3_4}
C {lab_pin.sym} 460 1020 0 0 {name=p174 lab=b3_n}
C {lab_pin.sym} 500 1050 0 1 {name=p175 lab=bias}
C {lab_pin.sym} 500 1020 0 1 {name=p176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 900 0 0 {name=MU3_5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 870 0 1 {name=p177 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=p178 lab=pgate}
C {lab_pin.sym} 660 930 0 1 {name=p179 lab=u3_5}
C {lab_pin.sym} 660 900 0 1 {name=p180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1020 0 0 {name=MS3_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 990 0 1 {name=p181 lab=u3_5}
C {lab_pin.sym} 620 1020 0 0 {name=p182 lab=b3_n}
C {lab_pin.sym} 660 1050 0 1 {name=p183 lab=bias}
C {lab_pin.sym} 660 1020 0 1 {name=p184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MU3_6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 1 {name=p185 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=p186 lab=pgate}
C {lab_pin.sym} 820 930 0 1 {name=p187 lab=u3_6}
C {lab_pin.sym} 820 900 0 1 {name=p188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1020 0 0 {name=MS3_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 990 0 1 {name=p189 lab=u3_6}
C {lab_pin.sym} 780 1020 0 0 {name=p190 lab=b3_n}
C {lab_pin.sym} 820 1050 0 1 {name=p191 lab=bias}
C {lab_pin.sym} 820 1020 0 1 {name=p192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=MU3_7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 870 0 1 {name=p193 lab=vdd}
C {lab_pin.sym} 940 900 0 0 {name=p194 lab=pgate}
C {lab_pin.sym} 980 930 0 1 {name=p195 lab=u3_7}
C {lab_pin.sym} 980 900 0 1 {name=p196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1020 0 0 {name=MS3_7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 990 0 1 {name=p197 lab=u3_7}
C {lab_pin.sym} 940 1020 0 0 {name=p198 lab=b3_n}
C {lab_pin.sym} 980 1050 0 1 {name=p199 lab=bias}
C {lab_pin.sym} 980 1020 0 1 {name=p200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 900 0 0 {name=MU3_8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 870 0 1 {name=p201 lab=vdd}
C {lab_pin.sym} 1100 900 0 0 {name=p202 lab=pgate}
C {lab_pin.sym} 1140 930 0 1 {name=p203 lab=u3_8}
C {lab_pin.sym} 1140 900 0 1 {name=p204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1020 0 0 {name=MS3_8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 990 0 1 {name=p205 lab=u3_8}
C {lab_pin.sym} 1100 1020 0 0 {name=p206 lab=b3_n}
C {lab_pin.sym} 1140 1050 0 1 {name=p207 lab=bias}
C {lab_pin.sym} 1140 1020 0 1 {name=p208 lab=vdd}
T {MIP4 MIN4: inverter for the bit-4 switch gates, small since it
is static} -700 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1200 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 1170 0 1 {name=p209 lab=vdd}
C {lab_pin.sym} -620 1200 0 0 {name=p210 lab=b4}
C {lab_pin.sym} -580 1230 0 1 {name=p211 lab=b4_n}
C {lab_pin.sym} -580 1200 0 1 {name=p212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1320 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 1290 0 1 {name=p213 lab=b4_n}
C {lab_pin.sym} -620 1320 0 0 {name=p214 lab=b4}
C {lab_pin.sym} -580 1350 0 1 {name=p215 lab=vss}
C {lab_pin.sym} -580 1320 0 1 {name=p216 lab=vss}
T {bit 4: MU4_1 to MU4_16 unit sources W=2u L=4u, 0.5 % current
sigma at 2 uA and a high output resistance, switches MS4_1 to
MS4_16 W=1u L=0.13u drop about 20 mV at full scale} 0 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MU4_1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 1 {name=p217 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=p218 lab=pgate}
C {lab_pin.sym} 20 1230 0 1 {name=p219 lab=u4_1}
C {lab_pin.sym} 20 1200 0 1 {name=p220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MS4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1290 0 1 {name=p221 lab=u4_1}
C {lab_pin.sym} -20 1320 0 0 {name=p222 lab=b4_n}
C {lab_pin.sym} 20 1350 0 1 {name=p223 lab=bias}
C {lab_pin.sym} 20 1320 0 1 {name=p224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=MU4_2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 1170 0 1 {name=p225 lab=vdd}
C {lab_pin.sym} 140 1200 0 0 {name=p226 lab=pgate}
C {lab_pin.sym} 180 1230 0 1 {name=p227 lab=u4_2}
C {lab_pin.sym} 180 1200 0 1 {name=p228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1320 0 0 {name=MS4_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 1290 0 1 {name=p229 lab=u4_2}
C {lab_pin.sym} 140 1320 0 0 {name=p230 lab=b4_n}
C {lab_pin.sym} 180 1350 0 1 {name=p231 lab=bias}
C {lab_pin.sym} 180 1320 0 1 {name=p232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MU4_3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1170 0 1 {name=p233 lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=p234 lab=pgate}
C {lab_pin.sym} 340 1230 0 1 {name=p235 lab=u4_3}
C {lab_pin.sym} 340 1200 0 1 {name=p236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1320 0 0 {name=MS4_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1290 0 1 {name=p237 lab=u4_3}
C {lab_pin.sym} 300 1320 0 0 {name=p238 lab=b4_n}
C {lab_pin.sym} 340 1350 0 1 {name=p239 lab=bias}
C {lab_pin.sym} 340 1320 0 1 {name=p240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MU4_4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1170 0 1 {name=p241 lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=p242 lab=pgate}
C {lab_pin.sym} 500 1230 0 1 {name=p243 lab=u4_4}
C {lab_pin.sym} 500 1200 0 1 {name=p244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1320 0 0 {name=MS4_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1290 0 1 {name=p245 lab=u4_4}
C {lab_pin.sym} 460 1320 0 0 {name=p246 lab=b4_n}
C {lab_pin.sym} 500 1350 0 1 {name=p247 lab=bias}
C {lab_pin.sym} 500 1320 0 1 {name=p248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MU4_5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1170 0 1 {name=p249 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=p250 lab=pgate}
C {lab_pin.sym} 660 1230 0 1 {name=p251 lab=u4_5}
C {lab_pin.sym} 660 1200 0 1 {name=p252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1320 0 0 {name=MS4_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1290 0 1 {name=p253 lab=u4_5}
C {lab_pin.sym} 620 1320 0 0 {name=p254 lab=b4_n}
C {lab_pin.sym} 660 1350 0 1 {name=p255 lab=bias}
C {lab_pin.sym} 660 1320 0 1 {name=p256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MU4_6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 1 {name=p257 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=p258 lab=pgate}
C {lab_pin.sym} 820 1230 0 1 {name=p259 lab=u4_6}
C {lab_pin.sym} 820 1200 0 1 {name=p260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1320 0 0 {name=MS4_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1290 0 1 {name=p261 lab=u4_6}
C {lab_pin.sym} 780 1320 0 0 {name=p262 lab=b4_n}
C {lab_pin.sym} 820 1350 0 1 {name=p263 lab=bias}
C {lab_pin.sym} 820 1320 0 1 {name=p264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MU4_7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1170 0 1 {name=p265 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=p266 lab=pgate}
C {lab_pin.sym} 980 1230 0 1 {name=p267 lab=u4_7}
C {lab_pin.sym} 980 1200 0 1 {name=p268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=MS4_7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1290 0 1 {name=p269 lab=u4_7}
C {lab_pin.sym} 940 1320 0 0 {name=p270 lab=b4_n}
C {lab_pin.sym} 980 1350 0 1 {name=p271 lab=bias}
C {lab_pin.sym} 980 1320 0 1 {name=p272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=MU4_8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 1170 0 1 {name=p273 lab=vdd}
C {lab_pin.sym} 1100 1200 0 0 {name=p274 lab=pgate}
C {lab_pin.sym} 1140 1230 0 1 {name=p275 lab=u4_8}
C {lab_pin.sym} 1140 1200 0 1 {name=p276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1320 0 0 {name=MS4_8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 1290 0 1 {name=p277 lab=u4_8}
C {lab_pin.sym} 1100 1320 0 0 {name=p278 lab=b4_n}
C {lab_pin.sym} 1140 1350 0 1 {name=p279 lab=bias}
C {lab_pin.sym} 1140 1320 0 1 {name=p280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MU4_9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1170 0 1 {name=p281 lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=p282 lab=pgate}
C {lab_pin.sym} 1300 1230 0 1 {name=p283 lab=u4_9}
C {lab_pin.sym} 1300 1200 0 1 {name=p284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1320 0 0 {name=MS4_9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1290 0 1 {name=p285 lab=u4_9}
C {lab_pin.sym} 1260 1320 0 0 {name=p286 lab=b4_n}
C {lab_pin.sym} 1300 1350 0 1 {name=p287 lab=bias}
C {lab_pin.sym} 1300 1320 0 1 {name=p288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MU4_10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 1170 0 1 {name=p289 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=p290 lab=pgate}
C {lab_pin.sym} 1460 1230 0 1 {name=p291 lab=u4_10}
C {lab_pin.sym} 1460 1200 0 1 {name=p292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1320 0 0 {name=MS4_10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 1290 0 1 {name=p293 lab=u4_10}
C {lab_pin.sym} 1420 1320 0 0 {name=p294 lab=b4_n}
C {lab_pin.sym} 1460 1350 0 1 {name=p295 lab=bias}
C {lab_pin.sym} 1460 1320 0 1 {name=p296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MU4_11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 1 {name=p297 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=p298 lab=pgate}
C {lab_pin.sym} 1620 1230 0 1 {name=p299 lab=u4_11}
C {lab_pin.sym} 1620 1200 0 1 {name=p300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MS4_11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1290 0 1 {name=p301 lab=u4_11}
C {lab_pin.sym} 1580 1320 0 0 {name=p302 lab=b4_n}
C {lab_pin.sym} 1620 1350 0 1 {name=p303 lab=bias}
C {lab_pin.sym} 1620 1320 0 1 {name=p304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=MU4_12 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1170 0 1 {name=p305 lab=vdd}
C {lab_pin.sym} 1740 1200 0 0 {name=p306 lab=pgate}
C {lab_pin.sym} 1780 1230 0 1 {name=p307 lab=u4_12}
C {lab_pin.sym} 1780 1200 0 1 {name=p308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1320 0 0 {name=MS4_12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1290 0 1 {name=p309 lab=u4_12}
C {lab_pin.sym} 1740 1320 0 0 {name=p310 lab=b4_n}
C {lab_pin.sym} 1780 1350 0 1 {name=p311 lab=bias}
C {lab_pin.sym} 1780 1320 0 1 {name=p312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=MU4_13 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1170 0 1 {name=p313 lab=vdd}
C {lab_pin.sym} 1900 1200 0 0 {name=p314 lab=pgate}
C {lab_pin.sym} 1940 1230 0 1 {name=p315 lab=u4_13}
C {lab_pin.sym} 1940 1200 0 1 {name=p316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1320 0 0 {name=MS4_13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1290 0 1 {name=p317 lab=u4_13}
C {lab_pin.sym} 1900 1320 0 0 {name=p318 lab=b4_n}
C {lab_pin.sym} 1940 1350 0 1 {name=p319 lab=bias}
C {lab_pin.sym} 1940 1320 0 1 {name=p320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MU4_14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1170 0 1 {name=p321 lab=vdd}
C {lab_pin.sym} 2060 1200 0 0 {name=p322 lab=pgate}
C {lab_pin.sym} 2100 1230 0 1 {name=p323 lab=u4_14}
C {lab_pin.sym} 2100 1200 0 1 {name=p324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1320 0 0 {name=MS4_14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1290 0 1 {name=p325 lab=u4_14}
C {lab_pin.sym} 2060 1320 0 0 {name=p326 lab=b4_n}
C {lab_pin.sym} 2100 1350 0 1 {name=p327 lab=bias}
C {lab_pin.sym} 2100 1320 0 1 {name=p328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1200 0 0 {name=MU4_15 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1170 0 1 {name=p329 lab=vdd}
C {lab_pin.sym} 2220 1200 0 0 {name=p330 lab=pgate}
C {lab_pin.sym} 2260 1230 0 1 {name=p331 lab=u4_15}
C {lab_pin.sym} 2260 1200 0 1 {name=p332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1320 0 0 {name=MS4_15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1290 0 1 {name=p333 lab=u4_15}
C {lab_pin.sym} 2220 1320 0 0 {name=p334 lab=b4_n}
C {lab_pin.sym} 2260 1350 0 1 {name=p335 lab=bias}
C {lab_pin.sym} 2260 1320 0 1 {name=p336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MU4_16 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1170 0 1 {name=p337 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=p338 lab=pgate}
C {lab_pin.sym} 2420 1230 0 1 {name=p339 lab=u4_16}
C {lab_pin.sym} 2420 1200 0 1 {name=p340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=MS4_16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1290 0 1 {name=p341 lab=u4_16}
C {lab_pin.sym} 2380 1320 0 0 {name=p342 lab=b4_n}
C {lab_pin.sym} 2420 1350 0 1 {name=p343 lab=bias}
C {lab_pin.sym} 2420 1320 0 1 {name=p344 lab=vdd}
C {iopin.sym} 3000 -300 0 0 {name=p345 lab=iref}
C {iopin.sym} 3000 -280 0 0 {name=p346 lab=b0}
C {iopin.sym} 3000 -260 0 0 {name=p347 lab=b1}
C {iopin.sym} 3000 -240 0 0 {name=p348 lab=b2}
C {iopin.sym} 3000 -220 0 0 {name=p349 lab=b3}
C {iopin.sym} 3000 -200 0 0 {name=p350 lab=b4}
C {iopin.sym} 3000 -180 0 0 {name=p351 lab=bias}
C {iopin.sym} 3000 -160 0 0 {name=p352 lab=vdd}
C {iopin.sym} 3000 -140 0 0 {name=p353 lab=vss}
