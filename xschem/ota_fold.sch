v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_G lab=G}
C {iopin.sym} -300 -180 0 0 {name=p_S lab=S}
C {iopin.sym} -300 -160 0 0 {name=p_B lab=B}
C {iopin.sym} -300 -140 0 0 {name=p_D1 lab=D1}
C {iopin.sym} -300 -120 0 0 {name=p_D2 lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([otasize ota_fold w])"
L="tcleval([otasize ota_fold l])"
nf=1
mult="tcleval([otasize ota_fold m1])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W="tcleval([otasize ota_fold w])"
L="tcleval([otasize ota_fold l])"
nf=1
mult="tcleval([otasize ota_fold m2])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l_M2_d sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_g sig_type=std_logic lab=G}
C {lab_pin.sym} 220 30 0 1 {name=l_M2_s sig_type=std_logic lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l_M2_b sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MDUMMY1
W="tcleval([otasize ota_fold w])"
L="tcleval([otasize ota_fold l])"
nf=1
mult="tcleval([otasize ota_fold dummies_d1_s])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l_MDUMMY1_d sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 0 0 0 {name=l_MDUMMY1_g sig_type=std_logic lab=B}
C {lab_pin.sym} 420 30 0 1 {name=l_MDUMMY1_s sig_type=std_logic lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l_MDUMMY1_b sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MDUMMY2
W="tcleval([otasize ota_fold w])"
L="tcleval([otasize ota_fold l])"
nf=1
mult="tcleval([otasize ota_fold dummies_d2_s])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l_MDUMMY2_d sig_type=std_logic lab=D2}
C {lab_pin.sym} 580 0 0 0 {name=l_MDUMMY2_g sig_type=std_logic lab=B}
C {lab_pin.sym} 620 30 0 1 {name=l_MDUMMY2_s sig_type=std_logic lab=S}
C {lab_pin.sym} 620 0 0 1 {name=l_MDUMMY2_b sig_type=std_logic lab=B}
