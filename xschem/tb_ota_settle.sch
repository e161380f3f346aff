v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -120 -150 0 0 {name=l_xota_INP sig_type=std_logic lab=sump}
C {lab_pin.sym} -120 -130 0 0 {name=l_xota_INN sig_type=std_logic lab=sumn}
C {lab_pin.sym} -120 -110 0 0 {name=l_xota_VCM sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 -90 0 0 {name=l_xota_IBIAS sig_type=std_logic lab=ibias}
C {lab_pin.sym} -120 -70 0 0 {name=l_xota_PH1 sig_type=std_logic lab=p2}
C {lab_pin.sym} -120 -50 0 0 {name=l_xota_PH1B sig_type=std_logic lab=p2b}
C {lab_pin.sym} -120 -30 0 0 {name=l_xota_PH2 sig_type=std_logic lab=p1}
C {lab_pin.sym} -120 -10 0 0 {name=l_xota_PH2B sig_type=std_logic lab=p1b}
C {lab_pin.sym} 120 -150 0 1 {name=l_xota_OUTP sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -130 0 1 {name=l_xota_OUTN sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -110 0 1 {name=l_xota_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -90 0 1 {name=l_xota_VSS sig_type=std_logic lab=0}
C {capmat_res1.sym} 0 800 0 0 {name=xcap}
C {lab_pin.sym} -120 600 0 0 {name=l_xcap_CS1P_T sig_type=std_logic lab=cs1p_t}
C {lab_pin.sym} -120 620 0 0 {name=l_xcap_CS1P_B sig_type=std_logic lab=cs1p_b}
C {lab_pin.sym} 120 600 0 1 {name=l_xcap_CS1N_T sig_type=std_logic lab=cs1n_t}
C {lab_pin.sym} 120 620 0 1 {name=l_xcap_CS1N_B sig_type=std_logic lab=cs1n_b}
C {lab_pin.sym} -120 680 0 0 {name=l_xcap_CH1P_T sig_type=std_logic lab=sump}
C {lab_pin.sym} -120 700 0 0 {name=l_xcap_CH1P_B sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 680 0 1 {name=l_xcap_CH1N_T sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 700 0 1 {name=l_xcap_CH1N_B sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 760 0 0 {name=l_xcap_CRFP_T sig_type=std_logic lab=crfp_t}
C {lab_pin.sym} -120 780 0 0 {name=l_xcap_CRFP_B sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 760 0 1 {name=l_xcap_CRFN_T sig_type=std_logic lab=crfn_t}
C {lab_pin.sym} 120 780 0 1 {name=l_xcap_CRFN_B sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 840 0 0 {name=l_xcap_CS2P_T sig_type=std_logic lab=vicm}
C {lab_pin.sym} -120 860 0 0 {name=l_xcap_CS2P_B sig_type=std_logic lab=cs2p_b}
C {lab_pin.sym} 120 840 0 1 {name=l_xcap_CS2N_T sig_type=std_logic lab=vicm}
C {lab_pin.sym} 120 860 0 1 {name=l_xcap_CS2N_B sig_type=std_logic lab=cs2n_b}
C {lab_pin.sym} -120 920 0 0 {name=l_xcap_CH2P_T sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 940 0 0 {name=l_xcap_CH2P_B sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 920 0 1 {name=l_xcap_CH2N_T sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 940 0 1 {name=l_xcap_CH2N_B sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1050 0 1 {name=l_xcap_VSS sig_type=std_logic lab=0}
C {tgate.sym} 400 1400 0 0 {name=xs1p}
C {lab_pin.sym} 300 1370 0 0 {name=l_xs1p_A sig_type=std_logic lab=cs1p_b}
C {lab_pin.sym} 500 1370 0 1 {name=l_xs1p_Y sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 1390 0 0 {name=l_xs1p_CLK sig_type=std_logic lab=p1}
C {lab_pin.sym} 300 1410 0 0 {name=l_xs1p_CLKB sig_type=std_logic lab=p1b}
C {lab_pin.sym} 300 1430 0 0 {name=l_xs1p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1390 0 1 {name=l_xs1p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 700 1400 0 0 {name=xs2p}
C {lab_pin.sym} 600 1370 0 0 {name=l_xs2p_A sig_type=std_logic lab=cs1p_t}
C {lab_pin.sym} 800 1370 0 1 {name=l_xs2p_Y sig_type=std_logic lab=vicm}
C {lab_pin.sym} 600 1390 0 0 {name=l_xs2p_CLK sig_type=std_logic lab=p1e}
C {lab_pin.sym} 600 1410 0 0 {name=l_xs2p_CLKB sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 600 1430 0 0 {name=l_xs2p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1390 0 1 {name=l_xs2p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1000 1400 0 0 {name=xs3p}
C {lab_pin.sym} 900 1370 0 0 {name=l_xs3p_A sig_type=std_logic lab=cs1p_b}
C {lab_pin.sym} 1100 1370 0 1 {name=l_xs3p_Y sig_type=std_logic lab=refp}
C {lab_pin.sym} 900 1390 0 0 {name=l_xs3p_CLK sig_type=std_logic lab=p2}
C {lab_pin.sym} 900 1410 0 0 {name=l_xs3p_CLKB sig_type=std_logic lab=p2b}
C {lab_pin.sym} 900 1430 0 0 {name=l_xs3p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1390 0 1 {name=l_xs3p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1300 1400 0 0 {name=xs4p}
C {lab_pin.sym} 1200 1370 0 0 {name=l_xs4p_A sig_type=std_logic lab=cs1p_t}
C {lab_pin.sym} 1400 1370 0 1 {name=l_xs4p_Y sig_type=std_logic lab=sump}
C {lab_pin.sym} 1200 1390 0 0 {name=l_xs4p_CLK sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1200 1410 0 0 {name=l_xs4p_CLKB sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1200 1430 0 0 {name=l_xs4p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1390 0 1 {name=l_xs4p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1600 1400 0 0 {name=xs5p}
C {lab_pin.sym} 1500 1370 0 0 {name=l_xs5p_A sig_type=std_logic lab=crfp_t}
C {lab_pin.sym} 1700 1370 0 1 {name=l_xs5p_Y sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1500 1390 0 0 {name=l_xs5p_CLK sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1500 1410 0 0 {name=l_xs5p_CLKB sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1500 1430 0 0 {name=l_xs5p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1390 0 1 {name=l_xs5p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1900 1400 0 0 {name=xs6p}
C {lab_pin.sym} 1800 1370 0 0 {name=l_xs6p_A sig_type=std_logic lab=crfp_t}
C {lab_pin.sym} 2000 1370 0 1 {name=l_xs6p_Y sig_type=std_logic lab=sump}
C {lab_pin.sym} 1800 1390 0 0 {name=l_xs6p_CLK sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1800 1410 0 0 {name=l_xs6p_CLKB sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1800 1430 0 0 {name=l_xs6p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1390 0 1 {name=l_xs6p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 2200 1400 0 0 {name=xs7p}
C {lab_pin.sym} 2100 1370 0 0 {name=l_xs7p_A sig_type=std_logic lab=cs2p_b}
C {lab_pin.sym} 2300 1370 0 1 {name=l_xs7p_Y sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 1390 0 0 {name=l_xs7p_CLK sig_type=std_logic lab=p2}
C {lab_pin.sym} 2100 1410 0 0 {name=l_xs7p_CLKB sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 1430 0 0 {name=l_xs7p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1390 0 1 {name=l_xs7p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 2500 1400 0 0 {name=xs8p}
C {lab_pin.sym} 2400 1370 0 0 {name=l_xs8p_A sig_type=std_logic lab=cs2p_b}
C {lab_pin.sym} 2600 1370 0 1 {name=l_xs8p_Y sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 1390 0 0 {name=l_xs8p_CLK sig_type=std_logic lab=p1}
C {lab_pin.sym} 2400 1410 0 0 {name=l_xs8p_CLKB sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2400 1430 0 0 {name=l_xs8p_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 1390 0 1 {name=l_xs8p_VSS sig_type=std_logic lab=0}
C {tgate.sym} 400 1600 0 0 {name=xs1n}
C {lab_pin.sym} 300 1570 0 0 {name=l_xs1n_A sig_type=std_logic lab=cs1n_b}
C {lab_pin.sym} 500 1570 0 1 {name=l_xs1n_Y sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 1590 0 0 {name=l_xs1n_CLK sig_type=std_logic lab=p1}
C {lab_pin.sym} 300 1610 0 0 {name=l_xs1n_CLKB sig_type=std_logic lab=p1b}
C {lab_pin.sym} 300 1630 0 0 {name=l_xs1n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1590 0 1 {name=l_xs1n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 700 1600 0 0 {name=xs2n}
C {lab_pin.sym} 600 1570 0 0 {name=l_xs2n_A sig_type=std_logic lab=cs1n_t}
C {lab_pin.sym} 800 1570 0 1 {name=l_xs2n_Y sig_type=std_logic lab=vicm}
C {lab_pin.sym} 600 1590 0 0 {name=l_xs2n_CLK sig_type=std_logic lab=p1e}
C {lab_pin.sym} 600 1610 0 0 {name=l_xs2n_CLKB sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 600 1630 0 0 {name=l_xs2n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1590 0 1 {name=l_xs2n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1000 1600 0 0 {name=xs3n}
C {lab_pin.sym} 900 1570 0 0 {name=l_xs3n_A sig_type=std_logic lab=cs1n_b}
C {lab_pin.sym} 1100 1570 0 1 {name=l_xs3n_Y sig_type=std_logic lab=refn}
C {lab_pin.sym} 900 1590 0 0 {name=l_xs3n_CLK sig_type=std_logic lab=p2}
C {lab_pin.sym} 900 1610 0 0 {name=l_xs3n_CLKB sig_type=std_logic lab=p2b}
C {lab_pin.sym} 900 1630 0 0 {name=l_xs3n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1590 0 1 {name=l_xs3n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1300 1600 0 0 {name=xs4n}
C {lab_pin.sym} 1200 1570 0 0 {name=l_xs4n_A sig_type=std_logic lab=cs1n_t}
C {lab_pin.sym} 1400 1570 0 1 {name=l_xs4n_Y sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1200 1590 0 0 {name=l_xs4n_CLK sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1200 1610 0 0 {name=l_xs4n_CLKB sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1200 1630 0 0 {name=l_xs4n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1590 0 1 {name=l_xs4n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1600 1600 0 0 {name=xs5n}
C {lab_pin.sym} 1500 1570 0 0 {name=l_xs5n_A sig_type=std_logic lab=crfn_t}
C {lab_pin.sym} 1700 1570 0 1 {name=l_xs5n_Y sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1500 1590 0 0 {name=l_xs5n_CLK sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1500 1610 0 0 {name=l_xs5n_CLKB sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1500 1630 0 0 {name=l_xs5n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1590 0 1 {name=l_xs5n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 1900 1600 0 0 {name=xs6n}
C {lab_pin.sym} 1800 1570 0 0 {name=l_xs6n_A sig_type=std_logic lab=crfn_t}
C {lab_pin.sym} 2000 1570 0 1 {name=l_xs6n_Y sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1800 1590 0 0 {name=l_xs6n_CLK sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1800 1610 0 0 {name=l_xs6n_CLKB sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1800 1630 0 0 {name=l_xs6n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1590 0 1 {name=l_xs6n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 2200 1600 0 0 {name=xs7n}
C {lab_pin.sym} 2100 1570 0 0 {name=l_xs7n_A sig_type=std_logic lab=cs2n_b}
C {lab_pin.sym} 2300 1570 0 1 {name=l_xs7n_Y sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 1590 0 0 {name=l_xs7n_CLK sig_type=std_logic lab=p2}
C {lab_pin.sym} 2100 1610 0 0 {name=l_xs7n_CLKB sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 1630 0 0 {name=l_xs7n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1590 0 1 {name=l_xs7n_VSS sig_type=std_logic lab=0}
C {tgate.sym} 2500 1600 0 0 {name=xs8n}
C {lab_pin.sym} 2400 1570 0 0 {name=l_xs8n_A sig_type=std_logic lab=cs2n_b}
C {lab_pin.sym} 2600 1570 0 1 {name=l_xs8n_Y sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 1590 0 0 {name=l_xs8n_CLK sig_type=std_logic lab=p1}
C {lab_pin.sym} 2400 1610 0 0 {name=l_xs8n_CLKB sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2400 1630 0 0 {name=l_xs8n_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 1590 0 1 {name=l_xs8n_VSS sig_type=std_logic lab=0}
C {vsource.sym} -480 2000 0 0 {name=vinp value="pwl(0 'vcm' 6250.0000n 'vcm' 6251.0000n 'vcm + fs/2')"}
C {lab_pin.sym} -480 1970 0 0 {name=l_vinp_p sig_type=std_logic lab=inp}
C {lab_pin.sym} -480 2030 0 0 {name=l_vinp_m sig_type=std_logic lab=0}
C {vsource.sym} -360 2000 0 0 {name=vinn value="pwl(0 'vcm' 6250.0000n 'vcm' 6251.0000n 'vcm - fs/2')"}
C {lab_pin.sym} -360 1970 0 0 {name=l_vinn_p sig_type=std_logic lab=inn}
C {lab_pin.sym} -360 2030 0 0 {name=l_vinn_m sig_type=std_logic lab=0}
C {vsource.sym} -240 2000 0 0 {name=vrefp value="pwl(0 'vcm' 6250.0000n 'vcm' 6251.0000n 'vcm - dac/2')"}
C {lab_pin.sym} -240 1970 0 0 {name=l_vrefp_p sig_type=std_logic lab=refp}
C {lab_pin.sym} -240 2030 0 0 {name=l_vrefp_m sig_type=std_logic lab=0}
C {vsource.sym} -120 2000 0 0 {name=vrefn value="pwl(0 'vcm' 6250.0000n 'vcm' 6251.0000n 'vcm + dac/2')"}
C {lab_pin.sym} -120 1970 0 0 {name=l_vrefn_p sig_type=std_logic lab=refn}
C {lab_pin.sym} -120 2030 0 0 {name=l_vrefn_m sig_type=std_logic lab=0}
C {vsource.sym} 0 2000 0 0 {name=vsupply value="'vdd'"}
C {lab_pin.sym} 0 1970 0 0 {name=l_vsupply_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2030 0 0 {name=l_vsupply_m sig_type=std_logic lab=0}
C {vsource.sym} 120 2000 0 0 {name=vref value="'vcm'"}
C {lab_pin.sym} 120 1970 0 0 {name=l_vref_p sig_type=std_logic lab=vcm0}
C {lab_pin.sym} 120 2030 0 0 {name=l_vref_m sig_type=std_logic lab=0}
C {res.sym} 240 2000 0 0 {name=rcm value=100 m=1}
C {lab_pin.sym} 240 1970 0 0 {name=l_rcm_P sig_type=std_logic lab=vcm0}
C {lab_pin.sym} 240 2030 0 0 {name=l_rcm_M sig_type=std_logic lab=vcm}
C {vsource.sym} 360 2000 0 0 {name=vicm0 value="'vicm'"}
C {lab_pin.sym} 360 1970 0 0 {name=l_vicm0_p sig_type=std_logic lab=vicm0}
C {lab_pin.sym} 360 2030 0 0 {name=l_vicm0_m sig_type=std_logic lab=0}
C {res.sym} 480 2000 0 0 {name=ricm value=100 m=1}
C {lab_pin.sym} 480 1970 0 0 {name=l_ricm_P sig_type=std_logic lab=vicm0}
C {lab_pin.sym} 480 2030 0 0 {name=l_ricm_M sig_type=std_logic lab=vicm}
C {vsource.sym} 600 2000 0 0 {name=vbias value="'vdd'"}
C {lab_pin.sym} 600 1970 0 0 {name=l_vbias_p sig_type=std_logic lab=vbias}
C {lab_pin.sym} 600 2030 0 0 {name=l_vbias_m sig_type=std_logic lab=0}
C {isource.sym} 720 2000 0 0 {name=ib value='ibias'}
C {lab_pin.sym} 720 1970 0 0 {name=l_ib_p sig_type=std_logic lab=vbias}
C {lab_pin.sym} 720 2030 0 0 {name=l_ib_m sig_type=std_logic lab=ibias0}
C {res.sym} 840 2000 0 0 {name=rib value=100 m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l_rib_P sig_type=std_logic lab=ibias0}
C {lab_pin.sym} 840 2030 0 0 {name=l_rib_M sig_type=std_logic lab=ibias}
C {capa.sym} 960 2000 0 0 {name=cffp value='cff' m=1}
C {lab_pin.sym} 960 1970 0 0 {name=l_cffp_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 2030 0 0 {name=l_cffp_m sig_type=std_logic lab=0}
C {capa.sym} 1080 2000 0 0 {name=cffn value='cff' m=1}
C {lab_pin.sym} 1080 1970 0 0 {name=l_cffn_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 2030 0 0 {name=l_cffn_m sig_type=std_logic lab=0}
C {vsource.sym} -480 2300 0 0 {name=vp1 value="pwl(0.0000n 0 10.0000n 0 12.0000n 'vdd' 769.2500n 'vdd' 771.2500n 0 1572.5000n 0 1574.5000n 'vdd' 2331.7500n 'vdd' 2333.7500n 0 3135.0000n 0 3137.0000n 'vdd' 3894.2500n 'vdd' 3896.2500n 0 4697.5000n 0 4699.5000n 'vdd' 5456.7500n 'vdd' 5458.7500n 0 6260.0000n 0 6262.0000n 'vdd' 7019.2500n 'vdd' 7021.2500n 0)"}
C {lab_pin.sym} -480 2270 0 0 {name=l_vp1_p sig_type=std_logic lab=p1}
C {lab_pin.sym} -480 2330 0 0 {name=l_vp1_m sig_type=std_logic lab=0}
C {vsource.sym} -360 2300 0 0 {name=vp1b value="pwl(0.0000n 'vdd' 10.0000n 'vdd' 12.0000n 0 769.2500n 0 771.2500n 'vdd' 1572.5000n 'vdd' 1574.5000n 0 2331.7500n 0 2333.7500n 'vdd' 3135.0000n 'vdd' 3137.0000n 0 3894.2500n 0 3896.2500n 'vdd' 4697.5000n 'vdd' 4699.5000n 0 5456.7500n 0 5458.7500n 'vdd' 6260.0000n 'vdd' 6262.0000n 0 7019.2500n 0 7021.2500n 'vdd')"}
C {lab_pin.sym} -360 2270 0 0 {name=l_vp1b_p sig_type=std_logic lab=p1b}
C {lab_pin.sym} -360 2330 0 0 {name=l_vp1b_m sig_type=std_logic lab=0}
C {vsource.sym} -240 2300 0 0 {name=vp1e value="pwl(0.0000n 0 10.0000n 0 12.0000n 'vdd' 766.2500n 'vdd' 768.2500n 0 1572.5000n 0 1574.5000n 'vdd' 2328.7500n 'vdd' 2330.7500n 0 3135.0000n 0 3137.0000n 'vdd' 3891.2500n 'vdd' 3893.2500n 0 4697.5000n 0 4699.5000n 'vdd' 5453.7500n 'vdd' 5455.7500n 0 6260.0000n 0 6262.0000n 'vdd' 7016.2500n 'vdd' 7018.2500n 0)"}
C {lab_pin.sym} -240 2270 0 0 {name=l_vp1e_p sig_type=std_logic lab=p1e}
C {lab_pin.sym} -240 2330 0 0 {name=l_vp1e_m sig_type=std_logic lab=0}
C {vsource.sym} -120 2300 0 0 {name=vp1eb value="pwl(0.0000n 'vdd' 10.0000n 'vdd' 12.0000n 0 766.2500n 0 768.2500n 'vdd' 1572.5000n 'vdd' 1574.5000n 0 2328.7500n 0 2330.7500n 'vdd' 3135.0000n 'vdd' 3137.0000n 0 3891.2500n 0 3893.2500n 'vdd' 4697.5000n 'vdd' 4699.5000n 0 5453.7500n 0 5455.7500n 'vdd' 6260.0000n 'vdd' 6262.0000n 0 7016.2500n 0 7018.2500n 'vdd')"}
C {lab_pin.sym} -120 2270 0 0 {name=l_vp1eb_p sig_type=std_logic lab=p1eb}
C {lab_pin.sym} -120 2330 0 0 {name=l_vp1eb_m sig_type=std_logic lab=0}
C {vsource.sym} 0 2300 0 0 {name=vp2 value="pwl(0.0000n 0 791.2500n 0 793.2500n 'vdd' 1550.5000n 'vdd' 1552.5000n 0 2353.7500n 0 2355.7500n 'vdd' 3113.0000n 'vdd' 3115.0000n 0 3916.2500n 0 3918.2500n 'vdd' 4675.5000n 'vdd' 4677.5000n 0 5478.7500n 0 5480.7500n 'vdd' 6238.0000n 'vdd' 6240.0000n 0 7041.2500n 0 7043.2500n 'vdd' 10144.2500n 'vdd' 10146.2500n 0)"}
C {lab_pin.sym} 0 2270 0 0 {name=l_vp2_p sig_type=std_logic lab=p2}
C {lab_pin.sym} 0 2330 0 0 {name=l_vp2_m sig_type=std_logic lab=0}
C {vsource.sym} 120 2300 0 0 {name=vp2b value="pwl(0.0000n 'vdd' 791.2500n 'vdd' 793.2500n 0 1550.5000n 0 1552.5000n 'vdd' 2353.7500n 'vdd' 2355.7500n 0 3113.0000n 0 3115.0000n 'vdd' 3916.2500n 'vdd' 3918.2500n 0 4675.5000n 0 4677.5000n 'vdd' 5478.7500n 'vdd' 5480.7500n 0 6238.0000n 0 6240.0000n 'vdd' 7041.2500n 'vdd' 7043.2500n 0 10144.2500n 0 10146.2500n 'vdd')"}
C {lab_pin.sym} 120 2270 0 0 {name=l_vp2b_p sig_type=std_logic lab=p2b}
C {lab_pin.sym} 120 2330 0 0 {name=l_vp2b_m sig_type=std_logic lab=0}
C {vsource.sym} 240 2300 0 0 {name=vp2e value="pwl(0.0000n 0 791.2500n 0 793.2500n 'vdd' 1547.5000n 'vdd' 1549.5000n 0 2353.7500n 0 2355.7500n 'vdd' 3110.0000n 'vdd' 3112.0000n 0 3916.2500n 0 3918.2500n 'vdd' 4672.5000n 'vdd' 4674.5000n 0 5478.7500n 0 5480.7500n 'vdd' 6235.0000n 'vdd' 6237.0000n 0 7041.2500n 0 7043.2500n 'vdd' 10141.2500n 'vdd' 10143.2500n 0)"}
C {lab_pin.sym} 240 2270 0 0 {name=l_vp2e_p sig_type=std_logic lab=p2e}
C {lab_pin.sym} 240 2330 0 0 {name=l_vp2e_m sig_type=std_logic lab=0}
C {vsource.sym} 360 2300 0 0 {name=vp2eb value="pwl(0.0000n 'vdd' 791.2500n 'vdd' 793.2500n 0 1547.5000n 0 1549.5000n 'vdd' 2353.7500n 'vdd' 2355.7500n 0 3110.0000n 0 3112.0000n 'vdd' 3916.2500n 'vdd' 3918.2500n 0 4672.5000n 0 4674.5000n 'vdd' 5478.7500n 'vdd' 5480.7500n 0 6235.0000n 0 6237.0000n 'vdd' 7041.2500n 'vdd' 7043.2500n 0 10141.2500n 0 10143.2500n 'vdd')"}
C {lab_pin.sym} 360 2270 0 0 {name=l_vp2eb_p sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 360 2330 0 0 {name=l_vp2eb_m sig_type=std_logic lab=0}
C {code_shown.sym} 800 -600 0 0 {name=control only_toplevel=false value="* METHOD
* The first integrator of resonator 1 runs 4 clock periods at rest, then samples the full-scale
* input on phase 1 and takes the opposite DAC level on phase 2, the largest step it sees. That
* transfer phase lasts 4 half periods. The circuit cannot know that its phase will be long, so the
* output where a normal phase 2 begins to fall is the settled value of a normal period, and the
* output at the end of the long phase, before its early phase falls, is the same circuit fully settled. error_pct is their
* difference over the step. tau_ns comes from the error 200 and 400 ns into the phase.
.param vdd=1.8 vicm=0.3 vcm=0.9 ibias=5u fs=0.075 dac=0.075 cff=0.3p
.option reltol=1e-5 vntol=1e-7
.ic v(xota.ctrl)=0.8 v(outp)=0.9 v(outn)=0.9 v(sump)=0.3 v(sumn)=0.3
.control
set num_threads=1
tran 0.5n 10151.2500n 0 2n
let vod = v(outp) - v(outn)
meas tran before find vod at=7.001250e-06
meas tran normal find vod at=7.800500e-06
meas tran settled find vod at=1.013125e-05
meas tran early find vod at=7.241250e-06
meas tran late find vod at=7.441250e-06
let step_mv = (settled - before) * 1e3
let error_pct = 100 * abs((normal - settled) / (settled - before))
let tau_ns = 200.0 / ln(abs((early - settled) / (late - settled)))
print step_mv error_pct tau_ns
.endc"}
