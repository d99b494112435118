v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CF: 0.44 pF places the trimmed 3-dB midpoint at 2.44 GHz inside the code range at every corner} -460 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CF model=cap_cmim w=17.2u l=17.2u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 0 0 {name=p1 lab=res}
C {lab_pin.sym} -400 -170 0 0 {name=p2 lab=vss}
T {MPOFF, MNOFF, MPON, MNON: 1u and 0.5u at Lmin, static, they drive only rhigh} -760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 300 0 0 {name=MPOFF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 270 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} -680 330 0 1 {name=p6 lab=off0}
C {lab_pin.sym} -720 300 0 0 {name=p7 lab=f0}
C {lab_pin.sym} -680 300 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 400 0 0 {name=MNOFF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 370 0 1 {name=p9 lab=off0}
C {lab_pin.sym} -680 430 0 1 {name=p10 lab=vss}
C {lab_pin.sym} -720 400 0 0 {name=p11 lab=f0}
C {lab_pin.sym} -680 400 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=MPON0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 270 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} -480 330 0 1 {name=p14 lab=on0}
C {lab_pin.sym} -520 300 0 0 {name=p15 lab=off0}
C {lab_pin.sym} -480 300 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 400 0 0 {name=MNON0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 370 0 1 {name=p17 lab=on0}
C {lab_pin.sym} -480 430 0 1 {name=p18 lab=vss}
C {lab_pin.sym} -520 400 0 0 {name=p19 lab=off0}
C {lab_pin.sym} -480 400 0 1 {name=p20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C0_0 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=p21 lab=res}
C {lab_pin.sym} 0 290 0 0 {name=p22 lab=d0_0}
T {C: 5.0 um square, 37.5 fF, so the step is about 26 fF after the off switch and the drain wiring} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M0_0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 420 0 1 {name=p25 lab=d0_0}
C {lab_pin.sym} 20 480 0 1 {name=p26 lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=p27 lab=g0_0}
C {lab_pin.sym} 20 450 0 1 {name=p28 lab=vss}
T {M: W 16u ng=2 at Lmin, the least width for unit on Q of 30 at ss_hot (34, 51 at tt), drain on the shared diffusion} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -80 600 0 0 {name=RG0_0 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 570 0 0 {name=p29 lab=on0}
C {lab_pin.sym} -80 630 0 0 {name=p30 lab=g0_0}
T {RG: 130 kohm gate feed lets the gate float at RF, so the driver adds no loss} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 600 0 0 {name=RP0_0 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 570 0 0 {name=p31 lab=off0}
C {lab_pin.sym} 150 630 0 0 {name=p32 lab=d0_0}
T {RP: 324 kohm pull-up from off, off Q near 60, adds about 5 fF on the drain} 170 580 0 0 0.2 0.2 {}
T {MPOFF, MNOFF, MPON, MNON: 1u and 0.5u at Lmin, static, they drive only rhigh} -760 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1200 0 0 {name=MPOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 1170 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} -680 1230 0 1 {name=p34 lab=off1}
C {lab_pin.sym} -720 1200 0 0 {name=p35 lab=f1}
C {lab_pin.sym} -680 1200 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1300 0 0 {name=MNOFF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 1270 0 1 {name=p37 lab=off1}
C {lab_pin.sym} -680 1330 0 1 {name=p38 lab=vss}
C {lab_pin.sym} -720 1300 0 0 {name=p39 lab=f1}
C {lab_pin.sym} -680 1300 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1200 0 0 {name=MPON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 1170 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} -480 1230 0 1 {name=p42 lab=on1}
C {lab_pin.sym} -520 1200 0 0 {name=p43 lab=off1}
C {lab_pin.sym} -480 1200 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1300 0 0 {name=MNON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 1270 0 1 {name=p45 lab=on1}
C {lab_pin.sym} -480 1330 0 1 {name=p46 lab=vss}
C {lab_pin.sym} -520 1300 0 0 {name=p47 lab=off1}
C {lab_pin.sym} -480 1300 0 1 {name=p48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1160 0 0 {name=C1_0 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=p49 lab=res}
C {lab_pin.sym} 0 1190 0 0 {name=p50 lab=d1_0}
T {C: unit, sized as C0_0} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M1_0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1320 0 1 {name=p53 lab=d1_0}
C {lab_pin.sym} 20 1380 0 1 {name=p54 lab=vss}
C {lab_pin.sym} -20 1350 0 0 {name=p55 lab=g1_0}
C {lab_pin.sym} 20 1350 0 1 {name=p56 lab=vss}
T {M: unit, sized as M0_0} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -80 1500 0 0 {name=RG1_0 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 1470 0 0 {name=p57 lab=on1}
C {lab_pin.sym} -80 1530 0 0 {name=p58 lab=g1_0}
T {RG: as RG0_0} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 1500 0 0 {name=RP1_0 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1470 0 0 {name=p59 lab=off1}
C {lab_pin.sym} 150 1530 0 0 {name=p60 lab=d1_0}
T {RP: as RP0_0} 170 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1160 0 0 {name=C1_1 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1130 0 0 {name=p61 lab=res}
C {lab_pin.sym} 500 1190 0 0 {name=p62 lab=d1_1}
T {C: unit, sized as C0_0} 520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=M1_1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1320 0 1 {name=p65 lab=d1_1}
C {lab_pin.sym} 520 1380 0 1 {name=p66 lab=vss}
C {lab_pin.sym} 480 1350 0 0 {name=p67 lab=g1_1}
C {lab_pin.sym} 520 1350 0 1 {name=p68 lab=vss}
T {M: unit, sized as M0_0} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1500 0 0 {name=RG1_1 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1470 0 0 {name=p69 lab=on1}
C {lab_pin.sym} 420 1530 0 0 {name=p70 lab=g1_1}
T {RG: as RG0_0} 440 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 1500 0 0 {name=RP1_1 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 1470 0 0 {name=p71 lab=off1}
C {lab_pin.sym} 650 1530 0 0 {name=p72 lab=d1_1}
T {RP: as RP0_0} 670 1480 0 0 0.2 0.2 {}
T {MPOFF, MNOFF, MPON, MNON: 1u and 0.5u at Lmin, static, they drive only rhigh} -760 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 2100 0 0 {name=MPOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 2070 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} -680 2130 0 1 {name=p74 lab=off2}
C {lab_pin.sym} -720 2100 0 0 {name=p75 lab=f2}
C {lab_pin.sym} -680 2100 0 1 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 2200 0 0 {name=MNOFF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 2170 0 1 {name=p77 lab=off2}
C {lab_pin.sym} -680 2230 0 1 {name=p78 lab=vss}
C {lab_pin.sym} -720 2200 0 0 {name=p79 lab=f2}
C {lab_pin.sym} -680 2200 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 2100 0 0 {name=MPON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 2070 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} -480 2130 0 1 {name=p82 lab=on2}
C {lab_pin.sym} -520 2100 0 0 {name=p83 lab=off2}
C {lab_pin.sym} -480 2100 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2200 0 0 {name=MNON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 2170 0 1 {name=p85 lab=on2}
C {lab_pin.sym} -480 2230 0 1 {name=p86 lab=vss}
C {lab_pin.sym} -520 2200 0 0 {name=p87 lab=off2}
C {lab_pin.sym} -480 2200 0 1 {name=p88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2060 0 0 {name=C2_0 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2030 0 0 {name=p89 lab=res}
C {lab_pin.sym} 0 2090 0 0 {name=p90 lab=d2_0}
T {C: unit, sized as C0_0} 20 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=M2_0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2220 0 1 {name=p93 lab=d2_0}
C {lab_pin.sym} 20 2280 0 1 {name=p94 lab=vss}
C {lab_pin.sym} -20 2250 0 0 {name=p95 lab=g2_0}
C {lab_pin.sym} 20 2250 0 1 {name=p96 lab=vss}
T {M: unit, sized as M0_0} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -80 2400 0 0 {name=RG2_0 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 2370 0 0 {name=p97 lab=on2}
C {lab_pin.sym} -80 2430 0 0 {name=p98 lab=g2_0}
T {RG: as RG0_0} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 2400 0 0 {name=RP2_0 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2370 0 0 {name=p99 lab=off2}
C {lab_pin.sym} 150 2430 0 0 {name=p100 lab=d2_0}
T {RP: as RP0_0} 170 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2060 0 0 {name=C2_1 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2030 0 0 {name=p101 lab=res}
C {lab_pin.sym} 500 2090 0 0 {name=p102 lab=d2_1}
T {C: unit, sized as C0_0} 520 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2250 0 0 {name=M2_1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 2220 0 1 {name=p105 lab=d2_1}
C {lab_pin.sym} 520 2280 0 1 {name=p106 lab=vss}
C {lab_pin.sym} 480 2250 0 0 {name=p107 lab=g2_1}
C {lab_pin.sym} 520 2250 0 1 {name=p108 lab=vss}
T {M: unit, sized as M0_0} 560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2400 0 0 {name=RG2_1 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2370 0 0 {name=p109 lab=on2}
C {lab_pin.sym} 420 2430 0 0 {name=p110 lab=g2_1}
T {RG: as RG0_0} 440 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 2400 0 0 {name=RP2_1 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 2370 0 0 {name=p111 lab=off2}
C {lab_pin.sym} 650 2430 0 0 {name=p112 lab=d2_1}
T {RP: as RP0_0} 670 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2060 0 0 {name=C2_2 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2030 0 0 {name=p113 lab=res}
C {lab_pin.sym} 1000 2090 0 0 {name=p114 lab=d2_2}
T {C: unit, sized as C0_0} 1020 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2250 0 0 {name=M2_2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 2220 0 1 {name=p117 lab=d2_2}
C {lab_pin.sym} 1020 2280 0 1 {name=p118 lab=vss}
C {lab_pin.sym} 980 2250 0 0 {name=p119 lab=g2_2}
C {lab_pin.sym} 1020 2250 0 1 {name=p120 lab=vss}
T {M: unit, sized as M0_0} 1060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 2400 0 0 {name=RG2_2 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 2370 0 0 {name=p121 lab=on2}
C {lab_pin.sym} 920 2430 0 0 {name=p122 lab=g2_2}
T {RG: as RG0_0} 940 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1150 2400 0 0 {name=RP2_2 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 2370 0 0 {name=p123 lab=off2}
C {lab_pin.sym} 1150 2430 0 0 {name=p124 lab=d2_2}
T {RP: as RP0_0} 1170 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2060 0 0 {name=C2_3 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2030 0 0 {name=p125 lab=res}
C {lab_pin.sym} 1500 2090 0 0 {name=p126 lab=d2_3}
T {C: unit, sized as C0_0} 1520 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2250 0 0 {name=M2_3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2220 0 1 {name=p129 lab=d2_3}
C {lab_pin.sym} 1520 2280 0 1 {name=p130 lab=vss}
C {lab_pin.sym} 1480 2250 0 0 {name=p131 lab=g2_3}
C {lab_pin.sym} 1520 2250 0 1 {name=p132 lab=vss}
T {M: unit, sized as M0_0} 1560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 2400 0 0 {name=RG2_3 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 2370 0 0 {name=p133 lab=on2}
C {lab_pin.sym} 1420 2430 0 0 {name=p134 lab=g2_3}
T {RG: as RG0_0} 1440 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 2400 0 0 {name=RP2_3 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2370 0 0 {name=p135 lab=off2}
C {lab_pin.sym} 1650 2430 0 0 {name=p136 lab=d2_3}
T {RP: as RP0_0} 1670 2380 0 0 0.2 0.2 {}
T {MPOFF, MNOFF, MPON, MNON: 1u and 0.5u at Lmin, static, they drive only rhigh} -760 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 3000 0 0 {name=MPOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 2970 0 1 {name=p137 lab=vdd}
C {lab_pin.sym} -680 3030 0 1 {name=p138 lab=off3}
C {lab_pin.sym} -720 3000 0 0 {name=p139 lab=f3}
C {lab_pin.sym} -680 3000 0 1 {name=p140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 3100 0 0 {name=MNOFF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 3070 0 1 {name=p141 lab=off3}
C {lab_pin.sym} -680 3130 0 1 {name=p142 lab=vss}
C {lab_pin.sym} -720 3100 0 0 {name=p143 lab=f3}
C {lab_pin.sym} -680 3100 0 1 {name=p144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 3000 0 0 {name=MPON3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 2970 0 1 {name=p145 lab=vdd}
C {lab_pin.sym} -480 3030 0 1 {name=p146 lab=on3}
C {lab_pin.sym} -520 3000 0 0 {name=p147 lab=off3}
C {lab_pin.sym} -480 3000 0 1 {name=p148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 3100 0 0 {name=MNON3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 3070 0 1 {name=p149 lab=on3}
C {lab_pin.sym} -480 3130 0 1 {name=p150 lab=vss}
C {lab_pin.sym} -520 3100 0 0 {name=p151 lab=off3}
C {lab_pin.sym} -480 3100 0 1 {name=p152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2960 0 0 {name=C3_0 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2930 0 0 {name=p153 lab=res}
C {lab_pin.sym} 0 2990 0 0 {name=p154 lab=d3_0}
T {C: unit, sized as C0_0} 20 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3150 0 0 {name=M3_0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3120 0 1 {name=p157 lab=d3_0}
C {lab_pin.sym} 20 3180 0 1 {name=p158 lab=vss}
C {lab_pin.sym} -20 3150 0 0 {name=p159 lab=g3_0}
C {lab_pin.sym} 20 3150 0 1 {name=p160 lab=vss}
T {M: unit, sized as M0_0} 60 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -80 3300 0 0 {name=RG3_0 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 3270 0 0 {name=p161 lab=on3}
C {lab_pin.sym} -80 3330 0 0 {name=p162 lab=g3_0}
T {RG: as RG0_0} -60 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 3300 0 0 {name=RP3_0 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 3270 0 0 {name=p163 lab=off3}
C {lab_pin.sym} 150 3330 0 0 {name=p164 lab=d3_0}
T {RP: as RP0_0} 170 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2960 0 0 {name=C3_1 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2930 0 0 {name=p165 lab=res}
C {lab_pin.sym} 500 2990 0 0 {name=p166 lab=d3_1}
T {C: unit, sized as C0_0} 520 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3150 0 0 {name=M3_1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 3120 0 1 {name=p169 lab=d3_1}
C {lab_pin.sym} 520 3180 0 1 {name=p170 lab=vss}
C {lab_pin.sym} 480 3150 0 0 {name=p171 lab=g3_1}
C {lab_pin.sym} 520 3150 0 1 {name=p172 lab=vss}
T {M: unit, sized as M0_0} 560 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 3300 0 0 {name=RG3_1 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3270 0 0 {name=p173 lab=on3}
C {lab_pin.sym} 420 3330 0 0 {name=p174 lab=g3_1}
T {RG: as RG0_0} 440 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 3300 0 0 {name=RP3_1 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 3270 0 0 {name=p175 lab=off3}
C {lab_pin.sym} 650 3330 0 0 {name=p176 lab=d3_1}
T {RP: as RP0_0} 670 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2960 0 0 {name=C3_2 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2930 0 0 {name=p177 lab=res}
C {lab_pin.sym} 1000 2990 0 0 {name=p178 lab=d3_2}
T {C: unit, sized as C0_0} 1020 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3150 0 0 {name=M3_2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 3120 0 1 {name=p181 lab=d3_2}
C {lab_pin.sym} 1020 3180 0 1 {name=p182 lab=vss}
C {lab_pin.sym} 980 3150 0 0 {name=p183 lab=g3_2}
C {lab_pin.sym} 1020 3150 0 1 {name=p184 lab=vss}
T {M: unit, sized as M0_0} 1060 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 3300 0 0 {name=RG3_2 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 3270 0 0 {name=p185 lab=on3}
C {lab_pin.sym} 920 3330 0 0 {name=p186 lab=g3_2}
T {RG: as RG0_0} 940 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1150 3300 0 0 {name=RP3_2 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 3270 0 0 {name=p187 lab=off3}
C {lab_pin.sym} 1150 3330 0 0 {name=p188 lab=d3_2}
T {RP: as RP0_0} 1170 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2960 0 0 {name=C3_3 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2930 0 0 {name=p189 lab=res}
C {lab_pin.sym} 1500 2990 0 0 {name=p190 lab=d3_3}
T {C: unit, sized as C0_0} 1520 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3150 0 0 {name=M3_3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 3120 0 1 {name=p193 lab=d3_3}
C {lab_pin.sym} 1520 3180 0 1 {name=p194 lab=vss}
C {lab_pin.sym} 1480 3150 0 0 {name=p195 lab=g3_3}
C {lab_pin.sym} 1520 3150 0 1 {name=p196 lab=vss}
T {M: unit, sized as M0_0} 1560 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 3300 0 0 {name=RG3_3 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 3270 0 0 {name=p197 lab=on3}
C {lab_pin.sym} 1420 3330 0 0 {name=p198 lab=g3_3}
T {RG: as RG0_0} 1440 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 3300 0 0 {name=RP3_3 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 3270 0 0 {name=p199 lab=off3}
C {lab_pin.sym} 1650 3330 0 0 {name=p200 lab=d3_3}
T {RP: as RP0_0} 1670 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2960 0 0 {name=C3_4 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2930 0 0 {name=p201 lab=res}
C {lab_pin.sym} 2000 2990 0 0 {name=p202 lab=d3_4}
T {C: unit, sized as C0_0} 2020 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3150 0 0 {name=M3_4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 3120 0 1 {name=p205 lab=d3_4}
C {lab_pin.sym} 2020 3180 0 1 {name=p206 lab=vss}
C {lab_pin.sym} 1980 3150 0 0 {name=p207 lab=g3_4}
C {lab_pin.sym} 2020 3150 0 1 {name=p208 lab=vss}
T {M: unit, sized as M0_0} 2060 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 3300 0 0 {name=RG3_4 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 3270 0 0 {name=p209 lab=on3}
C {lab_pin.sym} 1920 3330 0 0 {name=p210 lab=g3_4}
T {RG: as RG0_0} 1940 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2150 3300 0 0 {name=RP3_4 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 3270 0 0 {name=p211 lab=off3}
C {lab_pin.sym} 2150 3330 0 0 {name=p212 lab=d3_4}
T {RP: as RP0_0} 2170 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2960 0 0 {name=C3_5 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2930 0 0 {name=p213 lab=res}
C {lab_pin.sym} 2500 2990 0 0 {name=p214 lab=d3_5}
T {C: unit, sized as C0_0} 2520 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3150 0 0 {name=M3_5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 3120 0 1 {name=p217 lab=d3_5}
C {lab_pin.sym} 2520 3180 0 1 {name=p218 lab=vss}
C {lab_pin.sym} 2480 3150 0 0 {name=p219 lab=g3_5}
C {lab_pin.sym} 2520 3150 0 1 {name=p220 lab=vss}
T {M: unit, sized as M0_0} 2560 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2420 3300 0 0 {name=RG3_5 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 3270 0 0 {name=p221 lab=on3}
C {lab_pin.sym} 2420 3330 0 0 {name=p222 lab=g3_5}
T {RG: as RG0_0} 2440 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2650 3300 0 0 {name=RP3_5 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2650 3270 0 0 {name=p223 lab=off3}
C {lab_pin.sym} 2650 3330 0 0 {name=p224 lab=d3_5}
T {RP: as RP0_0} 2670 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 2960 0 0 {name=C3_6 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 2930 0 0 {name=p225 lab=res}
C {lab_pin.sym} 3000 2990 0 0 {name=p226 lab=d3_6}
T {C: unit, sized as C0_0} 3020 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3150 0 0 {name=M3_6 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 3120 0 1 {name=p229 lab=d3_6}
C {lab_pin.sym} 3020 3180 0 1 {name=p230 lab=vss}
C {lab_pin.sym} 2980 3150 0 0 {name=p231 lab=g3_6}
C {lab_pin.sym} 3020 3150 0 1 {name=p232 lab=vss}
T {M: unit, sized as M0_0} 3060 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2920 3300 0 0 {name=RG3_6 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 3270 0 0 {name=p233 lab=on3}
C {lab_pin.sym} 2920 3330 0 0 {name=p234 lab=g3_6}
T {RG: as RG0_0} 2940 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3150 3300 0 0 {name=RP3_6 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3150 3270 0 0 {name=p235 lab=off3}
C {lab_pin.sym} 3150 3330 0 0 {name=p236 lab=d3_6}
T {RP: as RP0_0} 3170 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 2960 0 0 {name=C3_7 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 2930 0 0 {name=p237 lab=res}
C {lab_pin.sym} 3500 2990 0 0 {name=p238 lab=d3_7}
T {C: unit, sized as C0_0} 3520 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3150 0 0 {name=M3_7 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 3120 0 1 {name=p241 lab=d3_7}
C {lab_pin.sym} 3520 3180 0 1 {name=p242 lab=vss}
C {lab_pin.sym} 3480 3150 0 0 {name=p243 lab=g3_7}
C {lab_pin.sym} 3520 3150 0 1 {name=p244 lab=vss}
T {M: unit, sized as M0_0} 3560 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3420 3300 0 0 {name=RG3_7 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 3270 0 0 {name=p245 lab=on3}
C {lab_pin.sym} 3420 3330 0 0 {name=p246 lab=g3_7}
T {RG: as RG0_0} 3440 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3650 3300 0 0 {name=RP3_7 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3650 3270 0 0 {name=p247 lab=off3}
C {lab_pin.sym} 3650 3330 0 0 {name=p248 lab=d3_7}
T {RP: as RP0_0} 3670 3280 0 0 0.2 0.2 {}
C {iopin.sym} -900 -300 0 0 {name=p249 lab=res}
C {iopin.sym} -900 -280 0 0 {name=p250 lab=f0}
C {iopin.sym} -900 -260 0 0 {name=p251 lab=f1}
C {iopin.sym} -900 -240 0 0 {name=p252 lab=f2}
C {iopin.sym} -900 -220 0 0 {name=p253 lab=f3}
C {iopin.sym} -900 -200 0 0 {name=p254 lab=vdd}
C {iopin.sym} -900 -180 0 0 {name=p255 lab=vss}
