v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=inout}
T {A} -75 -26 0 0 0.15 0.15 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=inout}
T {B} -75 -6 0 0 0.15 0.15 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=Y dir=inout}
T {Y} 75 -16 0 1 0.15 0.15 {}
L 7 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {VDD} -10 -45 0 0 0.15 0.15 {}
L 7 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} -10 32 0 0 0.15 0.15 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
