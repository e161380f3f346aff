v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_INP lab=INP}
C {iopin.sym} -400 -180 0 0 {name=p_INN lab=INN}
C {iopin.sym} -400 -160 0 0 {name=p_OUTP lab=OUTP}
C {iopin.sym} -400 -140 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -400 -120 0 0 {name=p_VCM lab=VCM}
C {iopin.sym} -400 -100 0 0 {name=p_IBIAS lab=IBIAS}
C {iopin.sym} -400 -80 0 0 {name=p_PH1 lab=PH1}
C {iopin.sym} -400 -60 0 0 {name=p_PH1B lab=PH1B}
C {iopin.sym} -400 -40 0 0 {name=p_PH2 lab=PH2}
C {iopin.sym} -400 -20 0 0 {name=p_PH2B lab=PH2B}
C {iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p_VSS lab=VSS}
C {ota_nbias.sym} 0 0 0 0 {name=xnbias}
C {lab_pin.sym} -100 -50 0 0 {name=l_xnbias_G sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -100 -30 0 0 {name=l_xnbias_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -10 0 0 {name=l_xnbias_B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -50 0 1 {name=l_xnbias_D1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 -30 0 1 {name=l_xnbias_D2 sig_type=std_logic lab=vbp}
C {ota_pmirror.sym} 400 0 0 0 {name=xpmirror}
C {lab_pin.sym} 300 -90 0 0 {name=l_xpmirror_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -70 0 0 {name=l_xpmirror_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -50 0 0 {name=l_xpmirror_B sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -90 0 1 {name=l_xpmirror_D1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 -70 0 1 {name=l_xpmirror_D2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 -50 0 1 {name=l_xpmirror_D3 sig_type=std_logic lab=topp}
C {lab_pin.sym} 500 -30 0 1 {name=l_xpmirror_D4 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 -10 0 1 {name=l_xpmirror_D5 sig_type=std_logic lab=vbn2}
C {ota_pair.sym} 800 0 0 0 {name=xpair}
C {lab_pin.sym} 700 -70 0 0 {name=l_xpair_GA sig_type=std_logic lab=INP}
C {lab_pin.sym} 700 -50 0 0 {name=l_xpair_GB sig_type=std_logic lab=INN}
C {lab_pin.sym} 700 -30 0 0 {name=l_xpair_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 -10 0 0 {name=l_xpair_B sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 -70 0 1 {name=l_xpair_DA sig_type=std_logic lab=foldn}
C {lab_pin.sym} 900 -50 0 1 {name=l_xpair_DB sig_type=std_logic lab=foldp}
C {ota_fold.sym} 1200 0 0 0 {name=xfold}
C {lab_pin.sym} 1100 -50 0 0 {name=l_xfold_G sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1100 -30 0 0 {name=l_xfold_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -10 0 0 {name=l_xfold_B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -50 0 1 {name=l_xfold_D1 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1300 -30 0 1 {name=l_xfold_D2 sig_type=std_logic lab=foldp}
C {ota_ncas.sym} 0 400 0 0 {name=xncas}
C {lab_pin.sym} -100 330 0 0 {name=l_xncas_G sig_type=std_logic lab=vbn2}
C {lab_pin.sym} -100 350 0 0 {name=l_xncas_SA sig_type=std_logic lab=foldn}
C {lab_pin.sym} -100 370 0 0 {name=l_xncas_SB sig_type=std_logic lab=foldp}
C {lab_pin.sym} -100 390 0 0 {name=l_xncas_B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 330 0 1 {name=l_xncas_DA sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 350 0 1 {name=l_xncas_DB sig_type=std_logic lab=OUTP}
C {ota_pcas.sym} 400 400 0 0 {name=xpcas}
C {lab_pin.sym} 300 330 0 0 {name=l_xpcas_G sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 300 350 0 0 {name=l_xpcas_SA sig_type=std_logic lab=topn}
C {lab_pin.sym} 300 370 0 0 {name=l_xpcas_SB sig_type=std_logic lab=topp}
C {lab_pin.sym} 300 390 0 0 {name=l_xpcas_B sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 330 0 1 {name=l_xpcas_DA sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 350 0 1 {name=l_xpcas_DB sig_type=std_logic lab=OUTP}
C {ota_nweak.sym} 800 400 0 0 {name=xnweak}
C {lab_pin.sym} 700 350 0 0 {name=l_xnweak_G sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 700 370 0 0 {name=l_xnweak_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 390 0 0 {name=l_xnweak_B sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 350 0 1 {name=l_xnweak_D1 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 900 370 0 1 {name=l_xnweak_D2 sig_type=std_logic lab=vbp2}
C {ota_pweak.sym} 1200 400 0 0 {name=xpweak}
C {lab_pin.sym} 1100 350 0 0 {name=l_xpweak_G sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1100 370 0 0 {name=l_xpweak_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 390 0 0 {name=l_xpweak_B sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 350 0 1 {name=l_xpweak_D1 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1300 370 0 1 {name=l_xpweak_D2 sig_type=std_logic lab=vbp2}
C {capmat_cm.sym} 0 800 0 0 {name=xcmcap}
C {lab_pin.sym} -120 720 0 0 {name=l_xcmcap_CCP_T sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -120 740 0 0 {name=l_xcmcap_CCP_B sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 720 0 1 {name=l_xcmcap_CCN_T sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 120 740 0 1 {name=l_xcmcap_CCN_B sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 840 0 0 {name=l_xcmcap_CSP_T sig_type=std_logic lab=csp_top}
C {lab_pin.sym} -120 860 0 0 {name=l_xcmcap_CSP_B sig_type=std_logic lab=csp_bottom}
C {lab_pin.sym} 120 840 0 1 {name=l_xcmcap_CSN_T sig_type=std_logic lab=csn_top}
C {lab_pin.sym} 120 860 0 1 {name=l_xcmcap_CSN_B sig_type=std_logic lab=csn_bottom}
C {lab_pin.sym} 0 930 0 1 {name=l_xcmcap_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 400 800 0 0 {name=xsp1}
C {lab_pin.sym} 300 770 0 0 {name=l_xsp1_A sig_type=std_logic lab=csp_bottom}
C {lab_pin.sym} 500 770 0 1 {name=l_xsp1_Y sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 790 0 0 {name=l_xsp1_CLK sig_type=std_logic lab=PH1}
C {lab_pin.sym} 300 810 0 0 {name=l_xsp1_CLKB sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 300 830 0 0 {name=l_xsp1_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 790 0 1 {name=l_xsp1_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 700 800 0 0 {name=xsp2}
C {lab_pin.sym} 600 770 0 0 {name=l_xsp2_A sig_type=std_logic lab=csp_top}
C {lab_pin.sym} 800 770 0 1 {name=l_xsp2_Y sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 600 790 0 0 {name=l_xsp2_CLK sig_type=std_logic lab=PH1}
C {lab_pin.sym} 600 810 0 0 {name=l_xsp2_CLKB sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 600 830 0 0 {name=l_xsp2_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 790 0 1 {name=l_xsp2_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 1000 800 0 0 {name=xsp3}
C {lab_pin.sym} 900 770 0 0 {name=l_xsp3_A sig_type=std_logic lab=csp_bottom}
C {lab_pin.sym} 1100 770 0 1 {name=l_xsp3_Y sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 790 0 0 {name=l_xsp3_CLK sig_type=std_logic lab=PH2}
C {lab_pin.sym} 900 810 0 0 {name=l_xsp3_CLKB sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 900 830 0 0 {name=l_xsp3_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 790 0 1 {name=l_xsp3_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 1300 800 0 0 {name=xsp4}
C {lab_pin.sym} 1200 770 0 0 {name=l_xsp4_A sig_type=std_logic lab=csp_top}
C {lab_pin.sym} 1400 770 0 1 {name=l_xsp4_Y sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1200 790 0 0 {name=l_xsp4_CLK sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1200 810 0 0 {name=l_xsp4_CLKB sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1200 830 0 0 {name=l_xsp4_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 790 0 1 {name=l_xsp4_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 400 1000 0 0 {name=xsn1}
C {lab_pin.sym} 300 970 0 0 {name=l_xsn1_A sig_type=std_logic lab=csn_bottom}
C {lab_pin.sym} 500 970 0 1 {name=l_xsn1_Y sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 990 0 0 {name=l_xsn1_CLK sig_type=std_logic lab=PH1}
C {lab_pin.sym} 300 1010 0 0 {name=l_xsn1_CLKB sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 300 1030 0 0 {name=l_xsn1_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 990 0 1 {name=l_xsn1_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 700 1000 0 0 {name=xsn2}
C {lab_pin.sym} 600 970 0 0 {name=l_xsn2_A sig_type=std_logic lab=csn_top}
C {lab_pin.sym} 800 970 0 1 {name=l_xsn2_Y sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 600 990 0 0 {name=l_xsn2_CLK sig_type=std_logic lab=PH1}
C {lab_pin.sym} 600 1010 0 0 {name=l_xsn2_CLKB sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 600 1030 0 0 {name=l_xsn2_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 990 0 1 {name=l_xsn2_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 1000 1000 0 0 {name=xsn3}
C {lab_pin.sym} 900 970 0 0 {name=l_xsn3_A sig_type=std_logic lab=csn_bottom}
C {lab_pin.sym} 1100 970 0 1 {name=l_xsn3_Y sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 990 0 0 {name=l_xsn3_CLK sig_type=std_logic lab=PH2}
C {lab_pin.sym} 900 1010 0 0 {name=l_xsn3_CLKB sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 900 1030 0 0 {name=l_xsn3_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 990 0 1 {name=l_xsn3_VSS sig_type=std_logic lab=VSS}
C {tgate_cm.sym} 1300 1000 0 0 {name=xsn4}
C {lab_pin.sym} 1200 970 0 0 {name=l_xsn4_A sig_type=std_logic lab=csn_top}
C {lab_pin.sym} 1400 970 0 1 {name=l_xsn4_Y sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1200 990 0 0 {name=l_xsn4_CLK sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1200 1010 0 0 {name=l_xsn4_CLKB sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1200 1030 0 0 {name=l_xsn4_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 990 0 1 {name=l_xsn4_VSS sig_type=std_logic lab=VSS}
C {guardring.sym} 1700 0 0 0 {name=xring}
C {lab_pin.sym} 1600 -30 0 0 {name=l_xring_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -30 0 1 {name=l_xring_VSS sig_type=std_logic lab=VSS}
