v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p_CCP_T lab=CCP_T}
C {iopin.sym} -300 -140 0 0 {name=p_CCP_B lab=CCP_B}
C {iopin.sym} -300 -120 0 0 {name=p_CCN_T lab=CCN_T}
C {iopin.sym} -300 -100 0 0 {name=p_CCN_B lab=CCN_B}
C {iopin.sym} -300 -80 0 0 {name=p_CSP_T lab=CSP_T}
C {iopin.sym} -300 -60 0 0 {name=p_CSP_B lab=CSP_B}
C {iopin.sym} -300 -40 0 0 {name=p_CSN_T lab=CSN_T}
C {iopin.sym} -300 -20 0 0 {name=p_CSN_B lab=CSN_B}
C {iopin.sym} -300 0 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCCP model=cap_mim_m3_1 W="tcleval([capunit capmat_cm])" L="tcleval([capunit capmat_cm])" MF="tcleval([capplan capmat_cm cc])" spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_CCP_T sig_type=std_logic lab=CCP_T}
C {lab_pin.sym} 0 30 0 0 {name=l_CCP_B sig_type=std_logic lab=CCP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CCCN model=cap_mim_m3_1 W="tcleval([capunit capmat_cm])" L="tcleval([capunit capmat_cm])" MF="tcleval([capplan capmat_cm cc])" spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_CCN_T sig_type=std_logic lab=CCN_T}
C {lab_pin.sym} 120 30 0 0 {name=l_CCN_B sig_type=std_logic lab=CCN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CCSP model=cap_mim_m3_1 W="tcleval([capunit capmat_cm])" L="tcleval([capunit capmat_cm])" MF="tcleval([capplan capmat_cm cs])" spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_CSP_T sig_type=std_logic lab=CSP_T}
C {lab_pin.sym} 240 30 0 0 {name=l_CSP_B sig_type=std_logic lab=CSP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CCSN model=cap_mim_m3_1 W="tcleval([capunit capmat_cm])" L="tcleval([capunit capmat_cm])" MF="tcleval([capplan capmat_cm cs])" spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l_CSN_T sig_type=std_logic lab=CSN_T}
C {lab_pin.sym} 360 30 0 0 {name=l_CSN_B sig_type=std_logic lab=CSN_B}
