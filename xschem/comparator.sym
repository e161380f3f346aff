v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=INP dir=inout}
T {INP} -95 -76 0 0 0.15 0.15 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=INN dir=inout}
T {INN} -95 -56 0 0 0.15 0.15 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=LATCH dir=inout}
T {LATCH} -95 -36 0 0 0.15 0.15 {}
L 7 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=BIT dir=inout}
T {BIT} 95 -76 0 1 0.15 0.15 {}
L 7 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=BITB dir=inout}
T {BITB} 95 -56 0 1 0.15 0.15 {}
L 7 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VDD dir=inout}
T {VDD} 95 -36 0 1 0.15 0.15 {}
L 7 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSS dir=inout}
T {VSS} 95 -16 0 1 0.15 0.15 {}
T {@symname} -80 -130 0 0 0.25 0.25 {}
T {@name} -80 -155 0 0 0.2 0.2 {}
