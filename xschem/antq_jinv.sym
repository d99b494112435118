v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 20 130 20 {}
L 4 -130 -40 -130 20 {}
L 4 130 -40 130 20 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=rfin dir=inout}
T {rfin} -125 -26 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=res1 dir=inout}
T {res1} -125 -6 0 0 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=res2 dir=inout}
T {res2} 95 -26 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=rfout dir=inout}
T {rfout} 95 -6 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
