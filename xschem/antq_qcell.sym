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
L 4 -130 60 130 60 {}
L 4 -130 -40 -130 60 {}
L 4 130 -40 130 60 {}
L 7 -150 -20 -130 -20 {}
L 7 -150 0 -130 0 {}
L 7 -150 20 -130 20 {}
L 7 130 -20 150 -20 {}
L 7 130 0 150 0 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=res dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=tap dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=bias dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=vdd dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=vss dir=inout}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
T {res} -125 -26 0 0 0.2 0.2 {}
T {tap} -125 -6 0 0 0.2 0.2 {}
T {bias} -125 14 0 0 0.2 0.2 {}
T {vdd} 100 -26 0 0 0.2 0.2 {}
T {vss} 100 -6 0 0 0.2 0.2 {}
