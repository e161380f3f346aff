v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_GA lab=GA}
C {iopin.sym} -300 -180 0 0 {name=p_GB lab=GB}
C {iopin.sym} -300 -160 0 0 {name=p_S lab=S}
C {iopin.sym} -300 -140 0 0 {name=p_B lab=B}
C {iopin.sym} -300 -120 0 0 {name=p_DA lab=DA}
C {iopin.sym} -300 -100 0 0 {name=p_DB lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA
W="tcleval([otasize ota_pair w])"
L="tcleval([otasize ota_pair l])"
nf=1
mult="tcleval([otasize ota_pair m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l_MA_d sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l_MA_g sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 -30 0 1 {name=l_MA_s sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l_MA_b sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB
W="tcleval([otasize ota_pair w])"
L="tcleval([otasize ota_pair l])"
nf=1
mult="tcleval([otasize ota_pair m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l_MB_d sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 0 0 0 {name=l_MB_g sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 -30 0 1 {name=l_MB_s sig_type=std_logic lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l_MB_b sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MDUMMY
W="tcleval([otasize ota_pair w])"
L="tcleval([otasize ota_pair l])"
nf=1
mult="tcleval([otasize ota_pair dummies])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l_MDUMMY_d sig_type=std_logic lab=S}
C {lab_pin.sym} 380 0 0 0 {name=l_MDUMMY_g sig_type=std_logic lab=B}
C {lab_pin.sym} 420 -30 0 1 {name=l_MDUMMY_s sig_type=std_logic lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l_MDUMMY_b sig_type=std_logic lab=B}
