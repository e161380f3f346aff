v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=CCP_T dir=inout}
T {CCP_T} -95 -86 0 0 0.15 0.15 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CCP_B dir=inout}
T {CCP_B} -95 -66 0 0 0.15 0.15 {}
L 7 100 -80 120 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=CCN_T dir=inout}
T {CCN_T} 95 -86 0 1 0.15 0.15 {}
L 7 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=CCN_B dir=inout}
T {CCN_B} 95 -66 0 1 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CSP_T dir=inout}
T {CSP_T} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CSP_B dir=inout}
T {CSP_B} -95 54 0 0 0.15 0.15 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=CSN_T dir=inout}
T {CSN_T} 95 34 0 1 0.15 0.15 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=CSN_B dir=inout}
T {CSN_B} 95 54 0 1 0.15 0.15 {}
L 7 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VSS} -12 88 0 0 0.15 0.15 {}
T {@symname} -70 -150 0 0 0.25 0.25 {}
T {@name} -70 -175 0 0 0.2 0.2 {}
