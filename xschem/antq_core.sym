v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 260 130 260 {}
L 4 -130 -40 -130 260 {}
L 4 130 -40 130 260 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=rfin dir=inout}
T {rfin} -125 -26 0 0 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=rfout dir=inout}
T {rfout} 90 -26 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=res1 dir=inout}
T {res1} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=tap1 dir=inout}
T {tap1} -125 14 0 0 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=res2 dir=inout}
T {res2} 96 -6 0 0 0.2 0.2 {}
L 7 150 20 130 20 {}
B 5 147.5 17.5 152.5 22.5 {name=tap2 dir=inout}
T {tap2} 96 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=iref dir=inout}
T {iref} -125 34 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=fc0 dir=inout}
T {fc0} -125 54 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=fc1 dir=inout}
T {fc1} -125 74 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=fc2 dir=inout}
T {fc2} -125 94 0 0 0.2 0.2 {}
L 7 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=fc3 dir=inout}
T {fc3} -125 114 0 0 0.2 0.2 {}
L 7 -150 140 -130 140 {}
B 5 -152.5 137.5 -147.5 142.5 {name=bc0 dir=inout}
T {bc0} -125 134 0 0 0.2 0.2 {}
L 7 -150 160 -130 160 {}
B 5 -152.5 157.5 -147.5 162.5 {name=bc1 dir=inout}
T {bc1} -125 154 0 0 0.2 0.2 {}
L 7 -150 180 -130 180 {}
B 5 -152.5 177.5 -147.5 182.5 {name=bc2 dir=inout}
T {bc2} -125 174 0 0 0.2 0.2 {}
L 7 -150 200 -130 200 {}
B 5 -152.5 197.5 -147.5 202.5 {name=bc3 dir=inout}
T {bc3} -125 194 0 0 0.2 0.2 {}
L 7 -150 220 -130 220 {}
B 5 -152.5 217.5 -147.5 222.5 {name=bc4 dir=inout}
T {bc4} -125 214 0 0 0.2 0.2 {}
L 7 -150 240 -130 240 {}
B 5 -152.5 237.5 -147.5 242.5 {name=den dir=inout}
T {den} -125 234 0 0 0.2 0.2 {}
L 7 150 60 130 60 {}
B 5 147.5 57.5 152.5 62.5 {name=vdet_in dir=inout}
T {vdet_in} 78 54 0 0 0.2 0.2 {}
L 7 150 80 130 80 {}
B 5 147.5 77.5 152.5 82.5 {name=vdet_out dir=inout}
T {vdet_out} 72 74 0 0 0.2 0.2 {}
L 7 150 100 130 100 {}
B 5 147.5 97.5 152.5 102.5 {name=vdet_ref dir=inout}
T {vdet_ref} 72 94 0 0 0.2 0.2 {}
L 7 150 220 130 220 {}
B 5 147.5 217.5 152.5 222.5 {name=vdd dir=inout}
T {vdd} 102 214 0 0 0.2 0.2 {}
L 7 150 240 130 240 {}
B 5 147.5 237.5 152.5 242.5 {name=vss dir=inout}
T {vss} 102 234 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
