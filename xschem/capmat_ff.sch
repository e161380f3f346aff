v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -160 0 0 {name=p_CFFP_T lab=CFFP_T}
C {iopin.sym} -300 -140 0 0 {name=p_CFFP_B lab=CFFP_B}
C {iopin.sym} -300 -120 0 0 {name=p_CFFN_T lab=CFFN_T}
C {iopin.sym} -300 -100 0 0 {name=p_CFFN_B lab=CFFN_B}
C {iopin.sym} -300 -80 0 0 {name=p_CR2P_T lab=CR2P_T}
C {iopin.sym} -300 -60 0 0 {name=p_CR2P_B lab=CR2P_B}
C {iopin.sym} -300 -40 0 0 {name=p_CR2N_T lab=CR2N_T}
C {iopin.sym} -300 -20 0 0 {name=p_CR2N_B lab=CR2N_B}
C {iopin.sym} -300 0 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCFFP model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_ff cff])" spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_CFFP_T sig_type=std_logic lab=CFFP_T}
C {lab_pin.sym} 0 30 0 0 {name=l_CFFP_B sig_type=std_logic lab=CFFP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CCFFN model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_ff cff])" spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_CFFN_T sig_type=std_logic lab=CFFN_T}
C {lab_pin.sym} 120 30 0 0 {name=l_CFFN_B sig_type=std_logic lab=CFFN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CCR2P model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_ff cr2])" spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_CR2P_T sig_type=std_logic lab=CR2P_T}
C {lab_pin.sym} 240 30 0 0 {name=l_CR2P_B sig_type=std_logic lab=CR2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CCR2N model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_ff cr2])" spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l_CR2N_T sig_type=std_logic lab=CR2N_T}
C {lab_pin.sym} 360 30 0 0 {name=l_CR2N_B sig_type=std_logic lab=CR2N_B}
