* a negative capacitance between bottom plates
.subckt base CH1P_T CH1P_B CH1N_T CH1N_B CRFP_T CRFP_B CRFN_T CRFN_B VSS
X0 CH1P_T CH1P_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=2
X1 CH1N_T CH1N_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=2
X2 CRFP_T CRFP_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X3 CRFN_T CRFN_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=2
Cw0 CH1P_T VSS 10f
Cw1 CH1N_T VSS 10f
Cw2 CRFP_T VSS 5f
Cw3 CRFN_T VSS 5f
Cw4 CH1P_B VSS 30f
Cw5 CH1N_B VSS 30f
Cw6 CRFP_B VSS 20f
Cw7 CRFN_B VSS 20f
Cw8 CH1P_B CRFP_B -0.5f
Cw9 CH1N_B CRFN_B -0.5f
.ends
