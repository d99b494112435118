v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CF: 0.44 pF places the trimmed
3-dB midpoint at 2.44 GHz inside
the code range at every corner} -140 -120 0 0 0.2 0.2 {}
T {MPOFF, MNOFF, MPON, MNON:
1u and 0.5u at Lmin, static,
they drive only rhigh} 60 -240 0 0 0.2 0.2 {}
T {C: 5.0 um square, 37.5 fF, so the
step is about 26 fF after the off
switch and the drain wiring} 860 -150 0 0 0.2 0.2 {}
T {M: W 16u ng=2 at Lmin, the least
width for a unit on Q of 30 at ss_hot
(34, 51 at tt), drain on the shared
diffusion} 880 60 0 0 0.2 0.2 {}
T {RG: 130 kohm gate feed lets the
gate float at RF, so the driver
adds no loss} 430 140 0 0 0.2 0.2 {}
T {RP: 324 kohm pull-up from mid,
off Q near 60, adds about 5 fF
on the drain} 340 -50 0 0 0.2 0.2 {}
T {RU, RL: mid sits at 0.6 of off, so an
off drain keeps RF headroom to 1.6 V;
3 to 5 uA a bit while off, 0.1 us} 380 -200 0 0 0.2 0.2 {}
N 2760 -260 3760 -260 {}
N 3760 240 3770 240 {}
N -160 -260 -160 -50 {}
N -160 10 -160 240 {}
N 0 -60 80 -60 {}
N 80 -60 80 0 {}
N 120 -60 120 -30 {}
N 120 -120 130 -120 {}
N 130 -170 130 -120 {}
N 120 -170 130 -170 {}
N 120 -170 120 -150 {}
N 120 -180 120 -170 {}
N 120 0 130 0 {}
N 130 0 130 50 {}
N 120 50 130 50 {}
N 120 30 120 50 {}
N 120 50 120 240 {}
N 280 100 280 160 {}
N 320 100 320 130 {}
N 320 40 330 40 {}
N 330 -10 330 40 {}
N 320 -10 330 -10 {}
N 320 -10 320 10 {}
N 320 -20 320 -10 {}
N 320 160 330 160 {}
N 330 160 330 210 {}
N 320 210 330 210 {}
N 320 190 320 210 {}
N 320 210 320 240 {}
N 120 -60 200 -60 {}
N 200 -60 200 100 {}
N 200 100 280 100 {}
N 760 -260 760 -130 {}
N 760 -70 760 0 {}
N 760 0 760 70 {}
N 200 -60 380 -60 {}
N 500 -60 520 -60 {}
N 520 -60 600 -60 {}
N 600 0 760 0 {}
N 320 100 530 100 {}
N 590 100 720 100 {}
N 760 150 760 240 {}
N 760 100 770 100 {}
N 770 100 770 150 {}
N 760 150 770 150 {}
N 1000 -60 1080 -60 {}
N 1080 -60 1080 0 {}
N 1120 -60 1120 -30 {}
N 1120 -120 1130 -120 {}
N 1130 -170 1130 -120 {}
N 1120 -170 1130 -170 {}
N 1120 -170 1120 -150 {}
N 1120 -180 1120 -170 {}
N 1120 0 1130 0 {}
N 1130 0 1130 50 {}
N 1120 50 1130 50 {}
N 1120 30 1120 50 {}
N 1120 50 1120 240 {}
N 1280 100 1280 160 {}
N 1320 100 1320 130 {}
N 1320 40 1330 40 {}
N 1330 -10 1330 40 {}
N 1320 -10 1330 -10 {}
N 1320 -10 1320 10 {}
N 1320 -20 1320 -10 {}
N 1320 160 1330 160 {}
N 1330 160 1330 210 {}
N 1320 210 1330 210 {}
N 1320 190 1320 210 {}
N 1320 210 1320 240 {}
N 1120 -60 1200 -60 {}
N 1200 -60 1200 100 {}
N 1200 100 1280 100 {}
N 1760 -260 1760 -130 {}
N 1760 -70 1760 0 {}
N 1760 0 1760 70 {bus=true}
N 1200 -60 1380 -60 {}
N 1500 -60 1520 -60 {}
N 1520 -60 1600 -60 {}
N 1600 0 1760 0 {bus=true}
N 1320 100 1530 100 {}
N 1590 100 1720 100 {bus=true}
N 1760 150 1760 240 {}
N 1760 100 1770 100 {}
N 1770 100 1770 150 {}
N 1760 150 1770 150 {}
N 2000 -60 2080 -60 {}
N 2080 -60 2080 0 {}
N 2120 -60 2120 -30 {}
N 2120 -120 2130 -120 {}
N 2130 -170 2130 -120 {}
N 2120 -170 2130 -170 {}
N 2120 -170 2120 -150 {}
N 2120 -180 2120 -170 {}
N 2120 0 2130 0 {}
N 2130 0 2130 50 {}
N 2120 50 2130 50 {}
N 2120 30 2120 50 {}
N 2120 50 2120 240 {}
N 2280 100 2280 160 {}
N 2320 100 2320 130 {}
N 2320 40 2330 40 {}
N 2330 -10 2330 40 {}
N 2320 -10 2330 -10 {}
N 2320 -10 2320 10 {}
N 2320 -20 2320 -10 {}
N 2320 160 2330 160 {}
N 2330 160 2330 210 {}
N 2320 210 2330 210 {}
N 2320 190 2320 210 {}
N 2320 210 2320 240 {}
N 2120 -60 2200 -60 {}
N 2200 -60 2200 100 {}
N 2200 100 2280 100 {}
N 2760 -260 2760 -130 {}
N 2760 -70 2760 0 {}
N 2760 0 2760 70 {bus=true}
N 2200 -60 2380 -60 {}
N 2500 -60 2520 -60 {}
N 2520 -60 2600 -60 {}
N 2600 0 2760 0 {bus=true}
N 2320 100 2530 100 {}
N 2590 100 2720 100 {bus=true}
N 2760 150 2760 240 {}
N 2760 100 2770 100 {}
N 2770 100 2770 150 {}
N 2760 150 2770 150 {}
N 3000 -60 3080 -60 {}
N 3080 -60 3080 0 {}
N 3120 -60 3120 -30 {}
N 3120 -120 3130 -120 {}
N 3130 -170 3130 -120 {}
N 3120 -170 3130 -170 {}
N 3120 -170 3120 -150 {}
N 3120 -180 3120 -170 {}
N 3120 0 3130 0 {}
N 3130 0 3130 50 {}
N 3120 50 3130 50 {}
N 3120 30 3120 50 {}
N 3120 50 3120 240 {}
N 3280 100 3280 160 {}
N 3320 100 3320 130 {}
N 3320 40 3330 40 {}
N 3330 -10 3330 40 {}
N 3320 -10 3330 -10 {}
N 3320 -10 3320 10 {}
N 3320 -20 3320 -10 {}
N 3320 160 3330 160 {}
N 3330 160 3330 210 {}
N 3320 210 3330 210 {}
N 3320 190 3320 210 {}
N 3320 210 3320 240 {}
N 3120 -60 3200 -60 {}
N 3200 -60 3200 100 {}
N 3200 100 3280 100 {}
N 3760 -260 3760 -130 {}
N 3760 -70 3760 0 {}
N 3760 0 3760 70 {bus=true}
N 3200 -60 3380 -60 {}
N 3500 -60 3520 -60 {}
N 3520 -60 3600 -60 {}
N 3600 0 3760 0 {bus=true}
N 3320 100 3530 100 {}
N 3590 100 3720 100 {bus=true}
N 3760 150 3760 240 {}
N 3760 100 3770 100 {}
N 3770 100 3770 150 {}
N 3760 150 3770 150 {}
N -300 -260 -160 -260 {}
N -300 240 -160 240 {}
N 80 -120 80 -60 {}
N -160 240 120 240 {}
N 120 240 320 240 {}
N 120 -90 120 -60 {}
N 280 40 280 100 {}
N -160 -260 760 -260 {}
N 320 70 320 100 {}
N 320 240 760 240 {}
N 760 130 760 150 {}
N 1080 -120 1080 -60 {}
N 760 240 1120 240 {}
N 1120 240 1320 240 {}
N 1120 -90 1120 -60 {}
N 1280 40 1280 100 {}
N 760 -260 1760 -260 {}
N 1320 70 1320 100 {}
N 1320 240 1760 240 {}
N 1760 130 1760 150 {}
N 2080 -120 2080 -60 {}
N 1760 240 2120 240 {}
N 2120 240 2320 240 {}
N 2120 -90 2120 -60 {}
N 2280 40 2280 100 {}
N 1760 -260 2760 -260 {}
N 2320 70 2320 100 {}
N 2320 240 2760 240 {}
N 2760 130 2760 150 {}
N 3080 -120 3080 -60 {}
N 2760 240 3120 240 {}
N 3120 240 3320 240 {}
N 3120 -90 3120 -60 {}
N 3280 40 3280 100 {}
N 3320 70 3320 100 {}
N 3320 240 3760 240 {}
N 3760 130 3760 150 {}
C {sg13g2_pr/cap_cmim.sym} -160 -20 0 0 {name=CF model=cap_cmim w=17.2u l=17.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPOFF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNOFF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MPON0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MNON0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 760 -100 0 0 {name=C0_0 model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=M0_0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rhigh.sym} 560 100 3 0 {name=RG0_0 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 -30 0 0 {name=RP0_0 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -120 0 0 {name=MPOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNOFF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=MPON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MNON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1760 -100 0 0 {name=C1_[1..0] model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 100 0 0 {name=M1_[1..0] l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rhigh.sym} 1560 100 3 0 {name=RG1_[1..0] w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1600 -30 0 0 {name=RP1_[1..0] w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -120 0 0 {name=MPOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNOFF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 40 0 0 {name=MPON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 160 0 0 {name=MNON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 2760 -100 0 0 {name=C2_[3..0] model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 100 0 0 {name=M2_[3..0] l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rhigh.sym} 2560 100 3 0 {name=RG2_[3..0] w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2600 -30 0 0 {name=RP2_[3..0] w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -120 0 0 {name=MPOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MNOFF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 40 0 0 {name=MPON3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 160 0 0 {name=MNON3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 3760 -100 0 0 {name=C3_[7..0] model=cap_cmim w=5.0u l=5.0u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 100 0 0 {name=M3_[7..0] l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rhigh.sym} 3560 100 3 0 {name=RG3_[7..0] w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3600 -30 0 0 {name=RP3_[7..0] w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -180 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=p2 lab=vdd}
C {lab_wire.sym} 170 -60 0 0 {name=p3 lab=off0}
C {lab_wire.sym} 400 100 0 0 {name=p4 lab=on0}
C {lab_wire.sym} 700 0 0 0 {name=p5 lab=d0_0}
C {lab_wire.sym} 660 100 0 0 {name=p6 lab=g0_0}
C {lab_pin.sym} 1120 -180 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 1320 -20 0 0 {name=p8 lab=vdd}
C {lab_wire.sym} 1170 -60 0 0 {name=p9 lab=off1}
C {lab_wire.sym} 1400 100 0 0 {name=p10 lab=on1}
C {lab_wire.sym} 1700 0 0 0 {name=p11 lab=d1_[1..0]}
C {lab_wire.sym} 1660 100 0 0 {name=p12 lab=g1_[1..0]}
C {lab_pin.sym} 2120 -180 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 2320 -20 0 0 {name=p14 lab=vdd}
C {lab_wire.sym} 2170 -60 0 0 {name=p15 lab=off2}
C {lab_wire.sym} 2400 100 0 0 {name=p16 lab=on2}
C {lab_wire.sym} 2700 0 0 0 {name=p17 lab=d2_[3..0]}
C {lab_wire.sym} 2660 100 0 0 {name=p18 lab=g2_[3..0]}
C {lab_pin.sym} 3120 -180 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 3320 -20 0 0 {name=p20 lab=vdd}
C {lab_wire.sym} 3170 -60 0 0 {name=p21 lab=off3}
C {lab_wire.sym} 3400 100 0 0 {name=p22 lab=on3}
C {lab_wire.sym} 3700 0 0 0 {name=p23 lab=d3_[7..0]}
C {lab_wire.sym} 3660 100 0 0 {name=p24 lab=g3_[7..0]}
C {iopin.sym} -300 -260 0 1 {name=p25 lab=res}
C {iopin.sym} 0 -60 0 1 {name=p26 lab=f0}
C {iopin.sym} 1000 -60 0 1 {name=p27 lab=f1}
C {iopin.sym} 2000 -60 0 1 {name=p28 lab=f2}
C {iopin.sym} 3000 -60 0 1 {name=p29 lab=f3}
C {iopin.sym} -300 -180 0 1 {name=p30 lab=vdd}
C {iopin.sym} -300 240 0 1 {name=p31 lab=vss}
C {sg13g2_pr/rhigh.sym} 410 -60 3 0 {name=RU0_0 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 470 -60 3 0 {name=RU0_1 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -30 0 0 {name=RL0_0 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 30 0 0 {name=RL0_1 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 60 0 0 {name=pd0 lab=vss}
C {lab_wire.sym} 570 -60 0 0 {name=pm0 lab=mid0}
C {sg13g2_pr/rhigh.sym} 1410 -60 3 0 {name=RU1_0 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1470 -60 3 0 {name=RU1_1 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1520 -30 0 0 {name=RL1_0 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1520 30 0 0 {name=RL1_1 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 60 0 0 {name=pd1 lab=vss}
C {lab_wire.sym} 1570 -60 0 0 {name=pm1 lab=mid1}
C {sg13g2_pr/rhigh.sym} 2410 -60 3 0 {name=RU2_0 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2470 -60 3 0 {name=RU2_1 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2520 -30 0 0 {name=RL2_0 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2520 30 0 0 {name=RL2_1 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 60 0 0 {name=pd2 lab=vss}
C {lab_wire.sym} 2570 -60 0 0 {name=pm2 lab=mid2}
C {sg13g2_pr/rhigh.sym} 3410 -60 3 0 {name=RU3_0 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3470 -60 3 0 {name=RU3_1 w=0.5u l=26u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3520 -30 0 0 {name=RL3_0 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3520 30 0 0 {name=RL3_1 w=0.5u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 60 0 0 {name=pd3 lab=vss}
C {lab_wire.sym} 3570 -60 0 0 {name=pm3 lab=mid3}
