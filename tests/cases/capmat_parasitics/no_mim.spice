* parasitics without a MIM
.subckt base CH1P_T CH1P_B CH1N_T CH1N_B CRFP_T CRFP_B CRFN_T CRFN_B VSS
Cw0 CH1P_T VSS 10f
Cw1 CH1N_T VSS 10f
Cw2 CRFP_T VSS 5f
Cw3 CRFN_T VSS 5f
.ends
