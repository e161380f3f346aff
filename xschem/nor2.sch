v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_A lab=A}
C {iopin.sym} -300 -180 0 0 {name=p_B lab=B}
C {iopin.sym} -300 -160 0 0 {name=p_Y lab=Y}
C {iopin.sym} -300 -140 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
W="tcleval([logicsize nor2 wn])"
L="tcleval([logicsize nor2 l])"
nf=1
mult="tcleval([logicsize nor2 drive])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l_MNA_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l_MNA_g sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l_MNA_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l_MNA_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB
W="tcleval([logicsize nor2 wn])"
L="tcleval([logicsize nor2 l])"
nf=1
mult="tcleval([logicsize nor2 drive])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l_MNB_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l_MNB_g sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -30 0 1 {name=l_MNB_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 0 0 1 {name=l_MNB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA
W="tcleval([logicsize nor2 wp])"
L="tcleval([logicsize nor2 l])"
nf=1
mult="tcleval([logicsize nor2 drive])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l_MPA_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l_MPA_g sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -30 0 1 {name=l_MPA_s sig_type=std_logic lab=m}
C {lab_pin.sym} 420 0 0 1 {name=l_MPA_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB
W="tcleval([logicsize nor2 wp])"
L="tcleval([logicsize nor2 l])"
nf=1
mult="tcleval([logicsize nor2 drive])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l_MPB_d sig_type=std_logic lab=m}
C {lab_pin.sym} 580 0 0 0 {name=l_MPB_g sig_type=std_logic lab=B}
C {lab_pin.sym} 620 -30 0 1 {name=l_MPB_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l_MPB_b sig_type=std_logic lab=VDD}
