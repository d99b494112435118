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
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=MBF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -330 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 -300 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 -270 0 1 {name=l19 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 640 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -160 0 0 {name=MBS l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -190 0 1 {name=l21 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 600 -160 0 0 {name=l22 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 640 -130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -230 0 0 {name=CB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -260 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1000 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 -330 0 1 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 -300 0 0 {name=l28 sig_type=std_logic lab=denb}
C {lab_pin.sym} 840 -270 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CCIN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l31 sig_type=std_logic lab=gin}
C {lab_pin.sym} 0 130 0 0 {name=l32 sig_type=std_logic lab=rfin}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RGIN w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 100 130 0 0 {name=l34 sig_type=std_logic lab=gin}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MFIN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 210 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l36 sig_type=std_logic lab=gin}
C {lab_pin.sym} 220 270 0 1 {name=l37 sig_type=std_logic lab=sin}
C {lab_pin.sym} 220 240 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MSIN l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 350 0 1 {name=l39 sig_type=std_logic lab=sin}
C {lab_pin.sym} 180 380 0 0 {name=l40 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 220 410 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 380 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 380 0 0 {name=CFINA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l43 sig_type=std_logic lab=sin}
C {lab_pin.sym} 320 410 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 380 0 0 {name=CFINB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l45 sig_type=std_logic lab=sin}
C {lab_pin.sym} 380 410 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=RIIN w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 210 0 0 {name=l47 sig_type=std_logic lab=sin}
C {lab_pin.sym} 320 270 0 0 {name=l48 sig_type=std_logic lab=vdet_in}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CCOUT model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l49 sig_type=std_logic lab=gout}
C {lab_pin.sym} 400 130 0 0 {name=l50 sig_type=std_logic lab=rfout}
C {sg13g2_pr/rhigh.sym} 500 100 0 0 {name=RGOUT w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l51 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 130 0 0 {name=l52 sig_type=std_logic lab=gout}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MFOUT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 210 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l54 sig_type=std_logic lab=gout}
C {lab_pin.sym} 620 270 0 1 {name=l55 sig_type=std_logic lab=sout}
C {lab_pin.sym} 620 240 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MSOUT l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 350 0 1 {name=l57 sig_type=std_logic lab=sout}
C {lab_pin.sym} 580 380 0 0 {name=l58 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 620 410 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 380 0 0 {name=CFOUTA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l61 sig_type=std_logic lab=sout}
C {lab_pin.sym} 720 410 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 380 0 0 {name=CFOUTB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l63 sig_type=std_logic lab=sout}
C {lab_pin.sym} 780 410 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=RIOUT w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=l65 sig_type=std_logic lab=sout}
C {lab_pin.sym} 720 270 0 0 {name=l66 sig_type=std_logic lab=vdet_out}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CCREF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l67 sig_type=std_logic lab=gref}
C {lab_pin.sym} 800 130 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=RGREF w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 130 0 0 {name=l70 sig_type=std_logic lab=gref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MFREF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 210 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 240 0 0 {name=l72 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1020 270 0 1 {name=l73 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1020 240 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MSREF l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 350 0 1 {name=l75 sig_type=std_logic lab=sref}
C {lab_pin.sym} 980 380 0 0 {name=l76 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1020 410 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 380 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 380 0 0 {name=CFREFA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 350 0 0 {name=l79 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1120 410 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 380 0 0 {name=CFREFB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 350 0 0 {name=l81 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1180 410 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1120 240 0 0 {name=RIREF w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 210 0 0 {name=l83 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1120 270 0 0 {name=l84 sig_type=std_logic lab=vdet_ref}
T {den high powers the pair and the replica; den low turns RB's feed off and pulls
nbias to vss, so every gate sits at vss through its RG and the followers are off} -400 -420 0 0 0.2 0.2 {}
T {MPI MNI: local inverter, minimum size
since it is static} -20 -400 0 0 0.2 0.2 {}
T {MPE: bias switch, 1 um,
small beside RB} 180 -400 0 0 0.2 0.2 {}
T {RB: about 110 kohm sets about 3.7 uA a branch
at tt and 1.2 V, so one vdet settles into its
2 pF load well inside 200 ns} 400 -400 0 0 0.2 0.2 {}
T {MBF MBS: the stack of one follower and one sink,
so nbias places every follower's source at nsink
and each sink sits at Vds = Vgs} 600 -60 0 0 0.2 0.2 {}
T {CB: 150 fF holds nbias at RF ground, so one port's
tone reaches the other gate 6 times weaker} 980 -330 0 0 0.2 0.2 {}
T {MNB: pull-down for den low, minimum size;
nsink then falls through MBS} 800 -400 0 0 0.2 0.2 {}
T {CC: 96 fF against about 12 fF at the gate, so the gate takes 0.89 of the port's swing
while the port sees about 10 fF; the top plate is on the gate, away from the substrate} -400 500 0 0 0.2 0.2 {}
T {RG: about 55 kohm puts the coupling's high-pass corner near 25 MHz, so the reading is flat
from 1.6 to 3.4 GHz, and its white noise is small beside the followers' flicker noise} -400 560 0 0 0.2 0.2 {}
T {MF: 2 fingers of 4 um at minimum L, in weak inversion at about 3.7 uA, so the shift is about
v^2 / (4 n^2 Vt) and free of the threshold; minimum L keeps the gate's own capacitance small} -400 620 0 0 0.2 0.2 {}
T {MS: 6 x 6 um sink, for 0.7 mV of threshold spread, since the reading moves 0.7 % for 1 % of
branch current} -400 680 0 0 0.2 0.2 {}
T {CF: 243 fF holds the source at RF ground, leaving about 1.5 % of the gate's swing through Cgs
RI: about 2 kohm keeps the load on the vdet pin off CF at RF, so the pin's load hardly
changes the reading; with CF it also filters the 2f ripple} -400 740 0 0 0.2 0.2 {}
