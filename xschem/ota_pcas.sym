v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=G dir=inout}
T {G} -75 -76 0 0 0.15 0.15 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SA dir=inout}
T {SA} -75 -56 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SB dir=inout}
T {SB} -75 -36 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=B dir=inout}
T {B} -75 -16 0 0 0.15 0.15 {}
L 7 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=DA dir=inout}
T {DA} 75 -76 0 1 0.15 0.15 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=DB dir=inout}
T {DB} 75 -56 0 1 0.15 0.15 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 -155 0 0 0.2 0.2 {}
