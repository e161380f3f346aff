v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p_CS1P_T lab=CS1P_T}
C {iopin.sym} -300 -380 0 0 {name=p_CS1P_B lab=CS1P_B}
C {iopin.sym} -300 -360 0 0 {name=p_CS1N_T lab=CS1N_T}
C {iopin.sym} -300 -340 0 0 {name=p_CS1N_B lab=CS1N_B}
C {iopin.sym} -300 -320 0 0 {name=p_CH1P_T lab=CH1P_T}
C {iopin.sym} -300 -300 0 0 {name=p_CH1P_B lab=CH1P_B}
C {iopin.sym} -300 -280 0 0 {name=p_CH1N_T lab=CH1N_T}
C {iopin.sym} -300 -260 0 0 {name=p_CH1N_B lab=CH1N_B}
C {iopin.sym} -300 -240 0 0 {name=p_CRFP_T lab=CRFP_T}
C {iopin.sym} -300 -220 0 0 {name=p_CRFP_B lab=CRFP_B}
C {iopin.sym} -300 -200 0 0 {name=p_CRFN_T lab=CRFN_T}
C {iopin.sym} -300 -180 0 0 {name=p_CRFN_B lab=CRFN_B}
C {iopin.sym} -300 -160 0 0 {name=p_CS2P_T lab=CS2P_T}
C {iopin.sym} -300 -140 0 0 {name=p_CS2P_B lab=CS2P_B}
C {iopin.sym} -300 -120 0 0 {name=p_CS2N_T lab=CS2N_T}
C {iopin.sym} -300 -100 0 0 {name=p_CS2N_B lab=CS2N_B}
C {iopin.sym} -300 -80 0 0 {name=p_CH2P_T lab=CH2P_T}
C {iopin.sym} -300 -60 0 0 {name=p_CH2P_B lab=CH2P_B}
C {iopin.sym} -300 -40 0 0 {name=p_CH2N_T lab=CH2N_T}
C {iopin.sym} -300 -20 0 0 {name=p_CH2N_B lab=CH2N_B}
C {iopin.sym} -300 0 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCS1P model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 cs1])" spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_CS1P_T sig_type=std_logic lab=CS1P_T}
C {lab_pin.sym} 0 30 0 0 {name=l_CS1P_B sig_type=std_logic lab=CS1P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CCS1N model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 cs1])" spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l_CS1N_T sig_type=std_logic lab=CS1N_T}
C {lab_pin.sym} 120 30 0 0 {name=l_CS1N_B sig_type=std_logic lab=CS1N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CCH1P model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 ch1])" spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_CH1P_T sig_type=std_logic lab=CH1P_T}
C {lab_pin.sym} 240 30 0 0 {name=l_CH1P_B sig_type=std_logic lab=CH1P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CCH1N model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 ch1])" spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l_CH1N_T sig_type=std_logic lab=CH1N_T}
C {lab_pin.sym} 360 30 0 0 {name=l_CH1N_B sig_type=std_logic lab=CH1N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CCRFP model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 crf])" spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l_CRFP_T sig_type=std_logic lab=CRFP_T}
C {lab_pin.sym} 480 30 0 0 {name=l_CRFP_B sig_type=std_logic lab=CRFP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CCRFN model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 crf])" spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l_CRFN_T sig_type=std_logic lab=CRFN_T}
C {lab_pin.sym} 600 30 0 0 {name=l_CRFN_B sig_type=std_logic lab=CRFN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CCS2P model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 cs2])" spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_CS2P_T sig_type=std_logic lab=CS2P_T}
C {lab_pin.sym} 720 30 0 0 {name=l_CS2P_B sig_type=std_logic lab=CS2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CCS2N model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 cs2])" spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l_CS2N_T sig_type=std_logic lab=CS2N_T}
C {lab_pin.sym} 840 30 0 0 {name=l_CS2N_B sig_type=std_logic lab=CS2N_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CCH2P model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 ch2])" spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l_CH2P_T sig_type=std_logic lab=CH2P_T}
C {lab_pin.sym} 960 30 0 0 {name=l_CH2P_B sig_type=std_logic lab=CH2P_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=CCH2N model=cap_mim_m3_1 W=7 L=7 MF="tcleval([capplan capmat_res1 ch2])" spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l_CH2N_T sig_type=std_logic lab=CH2N_T}
C {lab_pin.sym} 1080 30 0 0 {name=l_CH2N_B sig_type=std_logic lab=CH2N_B}
