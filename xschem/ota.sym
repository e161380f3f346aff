v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 100 -170 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -170 {}
L 7 -120 -150 -100 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=INP dir=inout}
T {INP} -95 -156 0 0 0.15 0.15 {}
L 7 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=INN dir=inout}
T {INN} -95 -136 0 0 0.15 0.15 {}
L 7 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VCM dir=inout}
T {VCM} -95 -116 0 0 0.15 0.15 {}
L 7 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=IBIAS dir=inout}
T {IBIAS} -95 -96 0 0 0.15 0.15 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=PH1 dir=inout}
T {PH1} -95 -76 0 0 0.15 0.15 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=PH1B dir=inout}
T {PH1B} -95 -56 0 0 0.15 0.15 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PH2 dir=inout}
T {PH2} -95 -36 0 0 0.15 0.15 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=PH2B dir=inout}
T {PH2B} -95 -16 0 0 0.15 0.15 {}
L 7 100 -150 120 -150 {}
B 5 117.5 -152.5 122.5 -147.5 {name=OUTP dir=inout}
T {OUTP} 95 -156 0 1 0.15 0.15 {}
L 7 100 -130 120 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=OUTN dir=inout}
T {OUTN} 95 -136 0 1 0.15 0.15 {}
L 7 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=VDD dir=inout}
T {VDD} 95 -116 0 1 0.15 0.15 {}
L 7 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=VSS dir=inout}
T {VSS} 95 -96 0 1 0.15 0.15 {}
T {@symname} -80 -210 0 0 0.25 0.25 {}
T {@name} -80 -235 0 0 0.2 0.2 {}
