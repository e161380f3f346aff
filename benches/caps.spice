Capacitor matrices, AC charge into a held summing node
.param vdd=1.8

* CELLS
x1 res1_cs1p_t res1_cs1p_b res1_cs1n_t res1_cs1n_b res1_ch1p_t res1_ch1p_b res1_ch1n_t res1_ch1n_b res1_crfp_t res1_crfp_b
+ res1_crfn_t res1_crfn_b res1_cs2p_t res1_cs2p_b res1_cs2n_t res1_cs2n_b res1_ch2p_t res1_ch2p_b res1_ch2n_t res1_ch2n_b res1_vss capmat_res1
x2 res2_cs1p_t res2_cs1p_b res2_cs1n_t res2_cs1n_b res2_ch1p_t res2_ch1p_b res2_ch1n_t res2_ch1n_b res2_crfp_t res2_crfp_b
+ res2_crfn_t res2_crfn_b res2_cs2p_t res2_cs2p_b res2_cs2n_t res2_cs2n_b res2_ch2p_t res2_ch2p_b res2_ch2n_t res2_ch2n_b res2_vss capmat_res2
x3 ff_cffp_t ff_cffp_b ff_cffn_t ff_cffn_b ff_cr2p_t ff_cr2p_b ff_cr2n_t ff_cr2n_b ff_vss capmat_ff
x4 cm_ccp_t cm_ccp_b cm_ccn_t cm_ccn_b cm_csp_t cm_csp_b cm_csn_t cm_csn_b cm_vss capmat_cm

* PLATES OF RESONATOR 1
vres1_cs1p_t res1_cs1p_t 0 dc {vdd/2} ac 0
vres1_cs1p_b res1_cs1p_b 0 dc {vdd/2} ac 0
vres1_cs1n_t res1_cs1n_t 0 dc {vdd/2} ac 0
vres1_cs1n_b res1_cs1n_b 0 dc {vdd/2} ac 0
vres1_ch1p_t res1_ch1p_t 0 dc {vdd/2} ac 0
vres1_ch1p_b res1_ch1p_b 0 dc {vdd/2} ac 0
vres1_ch1n_t res1_ch1n_t 0 dc {vdd/2} ac 0
vres1_ch1n_b res1_ch1n_b 0 dc {vdd/2} ac 0
vres1_crfp_t res1_crfp_t 0 dc {vdd/2} ac 0
vres1_crfp_b res1_crfp_b 0 dc {vdd/2} ac 0
vres1_crfn_t res1_crfn_t 0 dc {vdd/2} ac 0
vres1_crfn_b res1_crfn_b 0 dc {vdd/2} ac 0
vres1_cs2p_t res1_cs2p_t 0 dc {vdd/2} ac 0
vres1_cs2p_b res1_cs2p_b 0 dc {vdd/2} ac 0
vres1_cs2n_t res1_cs2n_t 0 dc {vdd/2} ac 0
vres1_cs2n_b res1_cs2n_b 0 dc {vdd/2} ac 0
vres1_ch2p_t res1_ch2p_t 0 dc {vdd/2} ac 0
vres1_ch2p_b res1_ch2p_b 0 dc {vdd/2} ac 0
vres1_ch2n_t res1_ch2n_t 0 dc {vdd/2} ac 0
vres1_ch2n_b res1_ch2n_b 0 dc {vdd/2} ac 0
vres1_vss res1_vss 0 0

* PLATES OF RESONATOR 2
vres2_cs1p_t res2_cs1p_t 0 dc {vdd/2} ac 0
vres2_cs1p_b res2_cs1p_b 0 dc {vdd/2} ac 0
vres2_cs1n_t res2_cs1n_t 0 dc {vdd/2} ac 0
vres2_cs1n_b res2_cs1n_b 0 dc {vdd/2} ac 0
vres2_ch1p_t res2_ch1p_t 0 dc {vdd/2} ac 0
vres2_ch1p_b res2_ch1p_b 0 dc {vdd/2} ac 0
vres2_ch1n_t res2_ch1n_t 0 dc {vdd/2} ac 0
vres2_ch1n_b res2_ch1n_b 0 dc {vdd/2} ac 0
vres2_crfp_t res2_crfp_t 0 dc {vdd/2} ac 0
vres2_crfp_b res2_crfp_b 0 dc {vdd/2} ac 0
vres2_crfn_t res2_crfn_t 0 dc {vdd/2} ac 0
vres2_crfn_b res2_crfn_b 0 dc {vdd/2} ac 0
vres2_cs2p_t res2_cs2p_t 0 dc {vdd/2} ac 0
vres2_cs2p_b res2_cs2p_b 0 dc {vdd/2} ac 0
vres2_cs2n_t res2_cs2n_t 0 dc {vdd/2} ac 0
vres2_cs2n_b res2_cs2n_b 0 dc {vdd/2} ac 0
vres2_ch2p_t res2_ch2p_t 0 dc {vdd/2} ac 0
vres2_ch2p_b res2_ch2p_b 0 dc {vdd/2} ac 0
vres2_ch2n_t res2_ch2n_t 0 dc {vdd/2} ac 0
vres2_ch2n_b res2_ch2n_b 0 dc {vdd/2} ac 0
vres2_vss res2_vss 0 0

* PLATES OF THE SUMMER
vff_cffp_t ff_cffp_t 0 dc {vdd/2} ac 0
vff_cffp_b ff_cffp_b 0 dc {vdd/2} ac 0
vff_cffn_t ff_cffn_t 0 dc {vdd/2} ac 0
vff_cffn_b ff_cffn_b 0 dc {vdd/2} ac 0
vff_cr2p_t ff_cr2p_t 0 dc {vdd/2} ac 0
vff_cr2p_b ff_cr2p_b 0 dc {vdd/2} ac 0
vff_cr2n_t ff_cr2n_t 0 dc {vdd/2} ac 0
vff_cr2n_b ff_cr2n_b 0 dc {vdd/2} ac 0
vff_vss ff_vss 0 0

* PLATES OF THE COMMON-MODE FEEDBACK
vcm_ccp_t cm_ccp_t 0 dc {vdd/2} ac 0
vcm_ccp_b cm_ccp_b 0 dc {vdd/2} ac 0
vcm_ccn_t cm_ccn_t 0 dc {vdd/2} ac 0
vcm_ccn_b cm_ccn_b 0 dc {vdd/2} ac 0
vcm_csp_t cm_csp_t 0 dc {vdd/2} ac 0
vcm_csp_b cm_csp_b 0 dc {vdd/2} ac 0
vcm_csn_t cm_csn_t 0 dc {vdd/2} ac 0
vcm_csn_b cm_csn_b 0 dc {vdd/2} ac 0
vcm_vss cm_vss 0 0

* ONE CAPACITOR AT A TIME
.control
set num_threads=1
foreach res 1 2
  foreach cap cs1p cs1n ch1p ch1n crfp crfn cs2p cs2n ch2p ch2n
    alter vres{$res}_{$cap}_b acmag=1
    ac lin 1 1meg 1meg
    let res{$res}_{$cap}_f = imag(vres{$res}_{$cap}_t#branch) / (2 * pi * real(frequency))
    print res{$res}_{$cap}_f
    alter vres{$res}_{$cap}_b acmag=0
  end
end
foreach cap cffp cffn cr2p cr2n
  alter vff_{$cap}_b acmag=1
  ac lin 1 1meg 1meg
  let ff_{$cap}_f = imag(vff_{$cap}_t#branch) / (2 * pi * real(frequency))
  print ff_{$cap}_f
  alter vff_{$cap}_b acmag=0
end
foreach cap ccp ccn csp csn
  alter vcm_{$cap}_b acmag=1
  ac lin 1 1meg 1meg
  let cm_{$cap}_f = imag(vcm_{$cap}_t#branch) / (2 * pi * real(frequency))
  print cm_{$cap}_f
  alter vcm_{$cap}_b acmag=0
end
.endc

.end
