v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -230 100 -230 {}
L 4 100 -230 100 230 {}
L 4 100 230 -100 230 {}
L 4 -100 230 -100 -230 {}
L 7 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=CS1P_T dir=inout}
T {CS1P_T} -95 -206 0 0 0.15 0.15 {}
L 7 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=CS1P_B dir=inout}
T {CS1P_B} -95 -186 0 0 0.15 0.15 {}
L 7 100 -200 120 -200 {}
B 5 117.5 -202.5 122.5 -197.5 {name=CS1N_T dir=inout}
T {CS1N_T} 95 -206 0 1 0.15 0.15 {}
L 7 100 -180 120 -180 {}
B 5 117.5 -182.5 122.5 -177.5 {name=CS1N_B dir=inout}
T {CS1N_B} 95 -186 0 1 0.15 0.15 {}
L 7 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=CH1P_T dir=inout}
T {CH1P_T} -95 -126 0 0 0.15 0.15 {}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=CH1P_B dir=inout}
T {CH1P_B} -95 -106 0 0 0.15 0.15 {}
L 7 100 -120 120 -120 {}
B 5 117.5 -122.5 122.5 -117.5 {name=CH1N_T dir=inout}
T {CH1N_T} 95 -126 0 1 0.15 0.15 {}
L 7 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=CH1N_B dir=inout}
T {CH1N_B} 95 -106 0 1 0.15 0.15 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CRFP_T dir=inout}
T {CRFP_T} -95 -46 0 0 0.15 0.15 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CRFP_B dir=inout}
T {CRFP_B} -95 -26 0 0 0.15 0.15 {}
L 7 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=CRFN_T dir=inout}
T {CRFN_T} 95 -46 0 1 0.15 0.15 {}
L 7 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=CRFN_B dir=inout}
T {CRFN_B} 95 -26 0 1 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CS2P_T dir=inout}
T {CS2P_T} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CS2P_B dir=inout}
T {CS2P_B} -95 54 0 0 0.15 0.15 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=CS2N_T dir=inout}
T {CS2N_T} 95 34 0 1 0.15 0.15 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=CS2N_B dir=inout}
T {CS2N_B} 95 54 0 1 0.15 0.15 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=CH2P_T dir=inout}
T {CH2P_T} -95 114 0 0 0.15 0.15 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=CH2P_B dir=inout}
T {CH2P_B} -95 134 0 0 0.15 0.15 {}
L 7 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=CH2N_T dir=inout}
T {CH2N_T} 95 114 0 1 0.15 0.15 {}
L 7 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=CH2N_B dir=inout}
T {CH2N_B} 95 134 0 1 0.15 0.15 {}
L 7 0 230 0 250 {}
B 5 -2.5 247.5 2.5 252.5 {name=VSS dir=inout}
T {VSS} -12 208 0 0 0.15 0.15 {}
T {@symname} -70 -270 0 0 0.25 0.25 {}
T {@name} -70 -295 0 0 0.2 0.2 {}
