* two capacitors with known couplings, figures in tests/test_capmat_parasitics.py
.subckt known CH1P_T CH1P_B CH1N_T CH1N_B CRFP_T CRFP_B CRFN_T CRFN_B VSS
X0 CH1P_T CH1P_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=2
X1 CH1P_T CH1P_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X2 CH1N_T CH1N_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=3
X3 CRFP_T CRFP_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X4 CRFN_T CRFN_B sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=4
Cw0 CH1P_T CH1P_B 2f
Cw1 CH1P_B CH1P_T 0.5f
Cw2 CH1N_T CH1N_B 2.4e-15
Cw3 CH1P_T VSS 10f
Cw4 VSS CH1N_T 9.5f
Cw5 CH1P_T CH1N_T 0.0015p
Cw6 CH1P_T CRFP_B 0.8f
Cw7 CH1P_T CRFN_B 300a
Cw8 CH1P_T CH1N_B 0.5f
Cw9 CH1P_T CRFP_T 1.6f
Cw10 CH1P_T a_10_20# 0.9f
Cw11 CH1N_T CRFN_B 1.2e-6n
Cw12 CRFP_T CRFP_B 1.1e-9u
Cw13 CRFP_T CH1N_B 0.2f
Cw14 CRFP_T VSS 4f
Cw15 CRFN_T VSS 4f
Cw16 CH1P_B VSS 30f
Cw17 CH1N_B VSS 30f
Cw18 CH1P_B CRFP_B 5f
Cw19 CRFP_B VSS 20f
Cw20 VSS CRFN_B 20.5f
Cw21 CRFN_B CH1N_B 4.9f
Cw22 CH1P_B CH1N_B 0.7f
Cw23 CH1P_B CRFN_B 0.3f
Cw24 CH1N_B CRFP_B 0.2996f
.ends
