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
C {vsource.sym} -480 2000 0 0 {name=vinp value="pwl(0 'vcm' '4*period' 'vcm' '4*period + 1n' 'vcm + vin/2')"}
C {lab_pin.sym} -480 1970 0 0 {name=l_vinp_p sig_type=std_logic lab=inp}
C {lab_pin.sym} -480 2030 0 0 {name=l_vinp_m sig_type=std_logic lab=0}
C {vsource.sym} -360 2000 0 0 {name=vinn value="pwl(0 'vcm' '4*period' 'vcm' '4*period + 1n' 'vcm - vin/2')"}
C {lab_pin.sym} -360 1970 0 0 {name=l_vinn_p sig_type=std_logic lab=inn}
C {lab_pin.sym} -360 2030 0 0 {name=l_vinn_m sig_type=std_logic lab=0}
C {vsource.sym} -240 2000 0 0 {name=vrefp value="pwl(0 'vcm' '4*period' 'vcm' '4*period + 1n' 'vcm - dac/2')"}
C {lab_pin.sym} -240 1970 0 0 {name=l_vrefp_p sig_type=std_logic lab=refp}
C {lab_pin.sym} -240 2030 0 0 {name=l_vrefp_m sig_type=std_logic lab=0}
C {vsource.sym} -120 2000 0 0 {name=vrefn value="pwl(0 'vcm' '4*period' 'vcm' '4*period + 1n' 'vcm + dac/2')"}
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
C {vsource.sym} -480 2300 0 0 {name=vp1 value="pulse(0 'vdd' 'gap' 'edge' 'edge' 'width' 'period' 5)"}
C {lab_pin.sym} -480 2270 0 0 {name=l_vp1_p sig_type=std_logic lab=p1}
C {lab_pin.sym} -480 2330 0 0 {name=l_vp1_m sig_type=std_logic lab=0}
C {vsource.sym} -360 2300 0 0 {name=vp1b value="pulse('vdd' 0 'gap' 'edge' 'edge' 'width' 'period' 5)"}
C {lab_pin.sym} -360 2270 0 0 {name=l_vp1b_p sig_type=std_logic lab=p1b}
C {lab_pin.sym} -360 2330 0 0 {name=l_vp1b_m sig_type=std_logic lab=0}
C {vsource.sym} -240 2300 0 0 {name=vp1e value="pulse(0 'vdd' 'gap' 'edge' 'edge' 'width - lead' 'period' 5)"}
C {lab_pin.sym} -240 2270 0 0 {name=l_vp1e_p sig_type=std_logic lab=p1e}
C {lab_pin.sym} -240 2330 0 0 {name=l_vp1e_m sig_type=std_logic lab=0}
C {vsource.sym} -120 2300 0 0 {name=vp1eb value="pulse('vdd' 0 'gap' 'edge' 'edge' 'width - lead' 'period' 5)"}
C {lab_pin.sym} -120 2270 0 0 {name=l_vp1eb_p sig_type=std_logic lab=p1eb}
C {lab_pin.sym} -120 2330 0 0 {name=l_vp1eb_m sig_type=std_logic lab=0}
C {vsource.sym} 0 2300 0 0 {name=vp2 value="pulse(0 'vdd' 'period/2 + gap' 'edge' 'edge' 'width' 'period' 4)"}
C {lab_pin.sym} 0 2270 0 0 {name=l_vp2_p sig_type=std_logic lab=p2}
C {lab_pin.sym} 0 2330 0 0 {name=l_vp2_m sig_type=std_logic lab=p2_long}
C {vsource.sym} 120 2300 0 0 {name=vp2b value="pulse('vdd' 0 'period/2 + gap' 'edge' 'edge' 'width' 'period' 4)"}
C {lab_pin.sym} 120 2270 0 0 {name=l_vp2b_p sig_type=std_logic lab=p2b}
C {lab_pin.sym} 120 2330 0 0 {name=l_vp2b_m sig_type=std_logic lab=p2b_long}
C {vsource.sym} 240 2300 0 0 {name=vp2e value="pulse(0 'vdd' 'period/2 + gap' 'edge' 'edge' 'width - lead' 'period' 4)"}
C {lab_pin.sym} 240 2270 0 0 {name=l_vp2e_p sig_type=std_logic lab=p2e}
C {lab_pin.sym} 240 2330 0 0 {name=l_vp2e_m sig_type=std_logic lab=p2e_long}
C {vsource.sym} 360 2300 0 0 {name=vp2eb value="pulse('vdd' 0 'period/2 + gap' 'edge' 'edge' 'width - lead' 'period' 4)"}
C {lab_pin.sym} 360 2270 0 0 {name=l_vp2eb_p sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 360 2330 0 0 {name=l_vp2eb_m sig_type=std_logic lab=p2eb_long}
C {vsource.sym} 480 2300 0 0 {name=vp2l value="pulse(0 'vdd' 'tphase' 'edge' 'edge' 'width + 1.5*period' '4*period' 1)"}
C {lab_pin.sym} 480 2270 0 0 {name=l_vp2l_p sig_type=std_logic lab=p2_long}
C {lab_pin.sym} 480 2330 0 0 {name=l_vp2l_m sig_type=std_logic lab=0}
C {vsource.sym} 600 2300 0 0 {name=vp2bl value="pulse(0 '-vdd' 'tphase' 'edge' 'edge' 'width + 1.5*period' '4*period' 1)"}
C {lab_pin.sym} 600 2270 0 0 {name=l_vp2bl_p sig_type=std_logic lab=p2b_long}
C {lab_pin.sym} 600 2330 0 0 {name=l_vp2bl_m sig_type=std_logic lab=0}
C {vsource.sym} 720 2300 0 0 {name=vp2el value="pulse(0 'vdd' 'tphase' 'edge' 'edge' 'width + 1.5*period - lead' '4*period' 1)"}
C {lab_pin.sym} 720 2270 0 0 {name=l_vp2el_p sig_type=std_logic lab=p2e_long}
C {lab_pin.sym} 720 2330 0 0 {name=l_vp2el_m sig_type=std_logic lab=0}
C {vsource.sym} 840 2300 0 0 {name=vp2ebl value="pulse(0 '-vdd' 'tphase' 'edge' 'edge' 'width + 1.5*period - lead' '4*period' 1)"}
C {lab_pin.sym} 840 2270 0 0 {name=l_vp2ebl_p sig_type=std_logic lab=p2eb_long}
C {lab_pin.sym} 840 2330 0 0 {name=l_vp2ebl_m sig_type=std_logic lab=0}
C {code_shown.sym} 800 -600 0 0 {name=control only_toplevel=false value="* METHOD
* The first integrator of resonator 1 runs 4 clock periods at rest, then samples the input on
* phase 1 and takes the opposite DAC level on phase 2. The input is set so that the output steps by
* 1.25 times the largest per-clock change of any integrator output in the behavioural loop at its
* largest stable input (loop_step, written by the loop study). Resonator 1 has cs1 = ch1, so the
* differential output steps by vin + dac. That transfer phase lasts 4 half periods. The circuit
* cannot know that its phase will be long, so the output where a normal phase 2 begins to fall is
* the settled value of a normal period, and the output at the end of the long phase, before its
* early phase falls, is the same circuit fully settled. error_pct is their difference over the
* step. tau_ns comes from the error 200 and 400 ns into the phase. slew_ns is the time from the
* start of the phase until the output moves at least 90% as fast as a linear circuit of that tau
* would from the same error, and stays so until 400 ns. A linear circuit would read about the clock edge.
*
* CROSSED PINS
* The OTA's PH1 takes p2 and its PH2 takes p1, so the CMFB capacitors meet the outputs while
* integrator 1 holds and leave its transfer on phase 2 undisturbed. INP up drives OUTP up, so ch1
* from INP (sump) goes to the OTA's OUTN for negative feedback, and the labels of the outputs cross.
*
* CLOCKS
* Every edge comes from period, gap, edge and lead, the fall of an early phase lead ahead of its
* phase. p2 runs 4 normal pulses, then one long pulse from tphase added in series.
.param vdd=1.8 vicm=0.3 vcm=0.9 ibias=5u dac=0.075 cff=0.3p
.param step='1.25*loop_step' vin='step - dac'
.param period=1.5625u gap=10n edge=2n lead=3n
.param width='period/2 - 2*gap - 2*edge' tphase='4.5*period + gap'
.csparam t_before='tphase - 40n'
.csparam t_normal='tphase + edge + width'
.csparam t_settled='tphase + edge + width + 1.5*period - lead - 10n'
.csparam t_early='tphase + 200n'
.csparam t_late='tphase + 400n'
.csparam t_phase='tphase'
.csparam t_stop='tphase + edge + width + 1.5*period - lead + 10n'
.option reltol=1e-5 vntol=1e-7
.ic v(xota.ctrl)=0.8 v(outp)=0.9 v(outn)=0.9 v(sump)=0.3 v(sumn)=0.3
.control
set num_threads=1
tran 0.5n $&t_stop 0 2n
let vod = v(outp) - v(outn)
meas tran before find vod at=$&t_before
meas tran normal find vod at=$&t_normal
meas tran settled find vod at=$&t_settled
meas tran early find vod at=$&t_early
meas tran late find vod at=$&t_late
let step_mv = (settled - before) * 1e3
let error_pct = 100 * abs((normal - settled) / (settled - before))
let tau_ns = 200.0 / ln(abs((early - settled) / (late - settled)))
let sense = (settled - before) / abs(settled - before)
let short = 0.9 * (settled - vod) * sense - deriv(vod) * sense * tau_ns * 1e-9
meas tran t_slewed when short=0 fall=last from=$&t_phase to=$&t_late
let slew_ns = (t_slewed - t_phase) * 1e9
print step_mv error_pct tau_ns slew_ns
.endc"}
