v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_G lab=G}
C {iopin.sym} -300 -180 0 0 {name=p_SA lab=SA}
C {iopin.sym} -300 -160 0 0 {name=p_SB lab=SB}
C {iopin.sym} -300 -140 0 0 {name=p_B lab=B}
C {iopin.sym} -300 -120 0 0 {name=p_DA lab=DA}
C {iopin.sym} -300 -100 0 0 {name=p_DB lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA
W="tcleval([otasize ota_pcas w])"
L="tcleval([otasize ota_pcas l])"
nf=1
mult="tcleval([otasize ota_pcas m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l_MA_d sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l_MA_g sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l_MA_s sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 0 0 1 {name=l_MA_b sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB
W="tcleval([otasize ota_pcas w])"
L="tcleval([otasize ota_pcas l])"
nf=1
mult="tcleval([otasize ota_pcas m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l_MB_d sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 0 0 0 {name=l_MB_g sig_type=std_logic lab=G}
C {lab_pin.sym} 220 -30 0 1 {name=l_MB_s sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 0 0 1 {name=l_MB_b sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MDUMMY1
W="tcleval([otasize ota_pcas w])"
L="tcleval([otasize ota_pcas l])"
nf=1
mult="tcleval([otasize ota_pcas dummies_sa_b])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l_MDUMMY1_d sig_type=std_logic lab=SA}
C {lab_pin.sym} 380 0 0 0 {name=l_MDUMMY1_g sig_type=std_logic lab=B}
C {lab_pin.sym} 420 -30 0 1 {name=l_MDUMMY1_s sig_type=std_logic lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l_MDUMMY1_b sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MDUMMY2
W="tcleval([otasize ota_pcas w])"
L="tcleval([otasize ota_pcas l])"
nf=1
mult="tcleval([otasize ota_pcas dummies_sa_sb])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l_MDUMMY2_d sig_type=std_logic lab=SA}
C {lab_pin.sym} 580 0 0 0 {name=l_MDUMMY2_g sig_type=std_logic lab=B}
C {lab_pin.sym} 620 -30 0 1 {name=l_MDUMMY2_s sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 0 0 1 {name=l_MDUMMY2_b sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MDUMMY3
W="tcleval([otasize ota_pcas w])"
L="tcleval([otasize ota_pcas l])"
nf=1
mult="tcleval([otasize ota_pcas dummies_sb_sb])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l_MDUMMY3_d sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 0 0 0 {name=l_MDUMMY3_g sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -30 0 1 {name=l_MDUMMY3_s sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 0 0 1 {name=l_MDUMMY3_b sig_type=std_logic lab=B}
