v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=rfin}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=rfout}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=den}
C {iopin.sym} -400 -180 0 1 {name=p4 lab=vdet_in}
C {iopin.sym} -400 -140 0 1 {name=p5 lab=vdet_out}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=vdet_ref}
C {iopin.sym} -400 -60 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=denb}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=den}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=denb}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=den}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -270 0 1 {name=l9 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 180 -300 0 0 {name=l10 sig_type=std_logic lab=denb}
C {lab_pin.sym} 220 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 420 -300 0 0 {name=RB1 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l13 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 420 -270 0 0 {name=l14 sig_type=std_logic lab=nmid}
C {sg13g2_pr/rhigh.sym} 420 -160 0 0 {name=RB2 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -190 0 0 {name=l15 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 420 -130 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=MBF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -330 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 -300 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 -270 0 1 {name=l19 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 640 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -160 0 0 {name=MBSA l=6u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -190 0 1 {name=l21 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 600 -160 0 0 {name=l22 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 640 -130 0 1 {name=l23 sig_type=std_logic lab=mbs}
C {lab_pin.sym} 640 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -20 0 0 {name=MBSB l=6u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -50 0 1 {name=l25 sig_type=std_logic lab=mbs}
C {lab_pin.sym} 600 -20 0 0 {name=l26 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 640 10 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -20 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -230 0 0 {name=CB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -260 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1000 -200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 -330 0 1 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 -300 0 0 {name=l32 sig_type=std_logic lab=denb}
C {lab_pin.sym} 840 -270 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CCIN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l35 sig_type=std_logic lab=gin}
C {lab_pin.sym} 0 130 0 0 {name=l36 sig_type=std_logic lab=rfin}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RGIN w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 100 130 0 0 {name=l38 sig_type=std_logic lab=gin}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MFIN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 210 0 1 {name=l39 sig_type=std_logic lab=din}
C {lab_pin.sym} 180 240 0 0 {name=l40 sig_type=std_logic lab=gin}
C {lab_pin.sym} 220 270 0 1 {name=l41 sig_type=std_logic lab=sin}
C {lab_pin.sym} 220 240 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MSINA l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 350 0 1 {name=l43 sig_type=std_logic lab=sin}
C {lab_pin.sym} 180 380 0 0 {name=l44 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 220 410 0 1 {name=l45 sig_type=std_logic lab=min}
C {lab_pin.sym} 220 380 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MSINB l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 490 0 1 {name=l47 sig_type=std_logic lab=min}
C {lab_pin.sym} 180 520 0 0 {name=l48 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 220 550 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 380 0 0 {name=CFINA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l51 sig_type=std_logic lab=sin}
C {lab_pin.sym} 320 410 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 380 0 0 {name=CFINB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l53 sig_type=std_logic lab=sin}
C {lab_pin.sym} 380 410 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=RIIN w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 210 0 0 {name=l55 sig_type=std_logic lab=sin}
C {lab_pin.sym} 320 270 0 0 {name=l56 sig_type=std_logic lab=vdet_in}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CCOUT model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l57 sig_type=std_logic lab=gout}
C {lab_pin.sym} 400 130 0 0 {name=l58 sig_type=std_logic lab=rfout}
C {sg13g2_pr/rhigh.sym} 500 100 0 0 {name=RGOUT w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l59 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 130 0 0 {name=l60 sig_type=std_logic lab=gout}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MFOUT l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 210 0 1 {name=l61 sig_type=std_logic lab=dout}
C {lab_pin.sym} 580 240 0 0 {name=l62 sig_type=std_logic lab=gout}
C {lab_pin.sym} 620 270 0 1 {name=l63 sig_type=std_logic lab=sout}
C {lab_pin.sym} 620 240 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MSOUTA l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 350 0 1 {name=l65 sig_type=std_logic lab=sout}
C {lab_pin.sym} 580 380 0 0 {name=l66 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 620 410 0 1 {name=l67 sig_type=std_logic lab=mout}
C {lab_pin.sym} 620 380 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MSOUTB l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 490 0 1 {name=l69 sig_type=std_logic lab=mout}
C {lab_pin.sym} 580 520 0 0 {name=l70 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 620 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 380 0 0 {name=CFOUTA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l73 sig_type=std_logic lab=sout}
C {lab_pin.sym} 720 410 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 380 0 0 {name=CFOUTB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l75 sig_type=std_logic lab=sout}
C {lab_pin.sym} 780 410 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=RIOUT w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=l77 sig_type=std_logic lab=sout}
C {lab_pin.sym} 720 270 0 0 {name=l78 sig_type=std_logic lab=vdet_out}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CCREF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l79 sig_type=std_logic lab=gref}
C {lab_pin.sym} 800 130 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=RGREF w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 130 0 0 {name=l82 sig_type=std_logic lab=gref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MFREF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 210 0 1 {name=l83 sig_type=std_logic lab=dref}
C {lab_pin.sym} 980 240 0 0 {name=l84 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1020 270 0 1 {name=l85 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1020 240 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MSREFA l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 350 0 1 {name=l87 sig_type=std_logic lab=sref}
C {lab_pin.sym} 980 380 0 0 {name=l88 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1020 410 0 1 {name=l89 sig_type=std_logic lab=mref}
C {lab_pin.sym} 1020 380 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MSREFB l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 490 0 1 {name=l91 sig_type=std_logic lab=mref}
C {lab_pin.sym} 980 520 0 0 {name=l92 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1020 550 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 380 0 0 {name=CFREFA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 350 0 0 {name=l95 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1120 410 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 380 0 0 {name=CFREFB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 350 0 0 {name=l97 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1180 410 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1120 240 0 0 {name=RIREF w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 210 0 0 {name=l99 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1120 270 0 0 {name=l100 sig_type=std_logic lab=vdet_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPDIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 130 0 1 {name=l101 sig_type=std_logic lab=din}
C {lab_pin.sym} 1380 100 0 0 {name=l102 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1420 70 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 100 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MNDIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 210 0 1 {name=l105 sig_type=std_logic lab=din}
C {lab_pin.sym} 1380 240 0 0 {name=l106 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1420 270 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 240 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MPDOUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 130 0 1 {name=l109 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1580 100 0 0 {name=l110 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1620 70 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 100 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MNDOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 210 0 1 {name=l113 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1580 240 0 0 {name=l114 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1620 270 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MPDREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 130 0 1 {name=l117 sig_type=std_logic lab=dref}
C {lab_pin.sym} 1780 100 0 0 {name=l118 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1820 70 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 100 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MNDREF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 210 0 1 {name=l121 sig_type=std_logic lab=dref}
C {lab_pin.sym} 1780 240 0 0 {name=l122 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1820 270 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 240 0 1 {name=l124 sig_type=std_logic lab=vss}
T {den high powers the pair and the replica; den low turns RB's feed off and pulls
nbias to vss, so every gate sits at vss through its RG and the followers are off, and it
opens MPD and lets MND pull each follower's drain to vss, so no follower holds the supply
across its gate while a tone couples in through CC} -400 -460 0 0 0.2 0.2 {}
T {MPI MNI: local inverter, minimum size
since it is static} -20 -400 0 0 0.2 0.2 {}
T {MPE: bias switch, 1 um,
small beside RB} 180 -400 0 0 0.2 0.2 {}
T {RB1 RB2: two 18 um rhigh bars, about 100 kohm,
set about 4 uA in the stack at tt and 1.2 V} 360 -420 0 0 0.2 0.2 {}
T {MBF MBSA MBSB: one follower on a sink 1.25 times a branch's,
so nbias places each follower's source near nsink, each sink
sits at Vds = Vgs and a branch carries 0.8 of the stack's current} 680 -60 0 0 0.2 0.2 {}
T {CB: 96 fF holds nbias at RF ground, so one port's
tone reaches the other gate about 75 dB down} 980 -330 0 0 0.2 0.2 {}
T {MNB: pull-down for den low, minimum size;
nsink then falls through MBS} 800 -400 0 0 0.2 0.2 {}
T {CC: 96 fF against about 13 fF at the gate, so the gate takes 0.88 of the port's swing while
the port sees 14 fF; the bottom plate is on the port, and no other plate sits beside it} -400 500 0 0 0.2 0.2 {}
T {RG: 18 um rhigh, about 50 kohm, puts the coupling's high-pass corner near 30 MHz, so the
reading is flat from 1.6 to 3.4 GHz, and its white noise is small beside MF's flicker noise} -400 560 0 0 0.2 0.2 {}
T {MF: one 8 um finger at minimum L, in weak inversion at about 2.6 uA, so the shift is about
v^2 / (4 n^2 Vt) and free of the threshold; its flicker noise sets the reading noise, so it is
the widest gate that the port's 15 fF allows, and one finger keeps two thresholds from splitting it} -400 620 0 0 0.2 0.2 {}
T {MSA MSB: two 2 x 6 um devices in series, a 2 x 12 um sink deep in strong inversion, so the
threshold spread moves the branch current little; the reading moves about 0.5 % for 1 % of
branch current, the main mismatch term} -400 700 0 0 0.2 0.2 {}
T {CF: two 96 fF plates hold the source at RF ground; the 2f current into CF sets the tilt
from 1.6 to 3.4 GHz. RI: about 2 kohm keeps the vdet pin's load off CF at RF} -400 760 0 0 0.2 0.2 {}
T {MPD: 2 um, about 1 kohm on, so the drain stays close to an RF ground: the gate's
load rises by about 0.2 fF and the gain falls by about 1 %; a wider switch leaks more
with den low and moves the port's admittance more between den states} 1380 -60 0 0 0.2 0.2 {}
T {MND: minimum size, since it only holds the drain at vss against
MPD's leakage and the few tens of mV coupled through MF's Cgd} 1380 320 0 0 0.2 0.2 {}
