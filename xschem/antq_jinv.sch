v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C01 and C23: J01 of the 50 ohm ports, 0.85 pF, top plate on the resonator so the bottom plate's substrate capacitance stays on the port} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C01 model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=res1}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=rfin}
T {C12: J12 between the resonators, 0.425 pF as two halves of opposite orientation, so each resonator carries one half's bottom plate} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C12A model=cap_cmim w=11.88u l=11.88u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=p3 lab=res1}
C {lab_pin.sym} 200 30 0 0 {name=p4 lab=res2}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C12B model=cap_cmim w=11.88u l=11.88u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=p5 lab=res2}
C {lab_pin.sym} 300 30 0 0 {name=p6 lab=res1}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C23 model=cap_cmim w=23.8u l=23.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p7 lab=res2}
C {lab_pin.sym} 400 30 0 0 {name=p8 lab=rfout}
C {iopin.sym} 600 -200 0 0 {name=p21 lab=rfin}
C {iopin.sym} 600 -180 0 0 {name=p22 lab=res1}
C {iopin.sym} 600 -160 0 0 {name=p23 lab=res2}
C {iopin.sym} 600 -140 0 0 {name=p24 lab=rfout}
