v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=G dir=inout}
T {G} -75 -56 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=S dir=inout}
T {S} -75 -36 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=B dir=inout}
T {B} -75 -16 0 0 0.15 0.15 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=D1 dir=inout}
T {D1} 75 -56 0 1 0.15 0.15 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=D2 dir=inout}
T {D2} 75 -36 0 1 0.15 0.15 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} -60 -135 0 0 0.2 0.2 {}
