v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
L 7 -150 -40 -130 -40 {}
L 7 -150 -20 -130 -20 {}
L 7 -150 0 -130 0 {}
L 7 130 -40 150 -40 {}
L 7 130 -20 150 -20 {}
L 7 130 0 150 0 {}
L 7 130 20 150 20 {}
L 7 130 40 150 40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rfin dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=rfout dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=den dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=vdet_in dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=vdet_out dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=vdet_ref dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=vdd dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} 135 -80 0 0 0.2 0.2 {}
T {rfin} -125 -46 0 0 0.2 0.2 {}
T {rfout} -125 -26 0 0 0.2 0.2 {}
T {den} -125 -6 0 0 0.2 0.2 {}
T {vdet_in} 80 -46 0 0 0.2 0.2 {}
T {vdet_out} 75 -26 0 0 0.2 0.2 {}
T {vdet_ref} 75 -6 0 0 0.2 0.2 {}
T {vdd} 100 14 0 0 0.2 0.2 {}
T {vss} 100 34 0 0 0.2 0.2 {}
