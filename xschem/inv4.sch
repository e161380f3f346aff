v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_A lab=A}
C {iopin.sym} -300 -180 0 0 {name=p_Y lab=Y}
C {iopin.sym} -300 -160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN
W="tcleval([logicsize inv4 wn])"
L="tcleval([logicsize inv4 l])"
nf=1
mult="tcleval([logicsize inv4 drive])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l_MN_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l_MN_g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l_MN_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l_MN_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP
W="tcleval([logicsize inv4 wp])"
L="tcleval([logicsize inv4 l])"
nf=1
mult="tcleval([logicsize inv4 drive])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l_MP_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l_MP_g sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -30 0 1 {name=l_MP_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l_MP_b sig_type=std_logic lab=VDD}
