v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p_VSS lab=VSS}
