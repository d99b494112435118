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
L 4 -130 100 130 100 {}
L 4 -130 -40 -130 100 {}
L 4 130 -40 130 100 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=iref dir=inout}
T {iref} -125 -26 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=b0 dir=inout}
T {b0} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=b1 dir=inout}
T {b1} -125 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=b2 dir=inout}
T {b2} -125 34 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=b3 dir=inout}
T {b3} -125 54 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=b4 dir=inout}
T {b4} -125 74 0 0 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bias dir=inout}
T {bias} 95 -26 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 0 0.2 0.2 {}
L 7 150 20 130 20 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
