v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -150 0 0 {name=l_xdut_INP sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -130 0 0 {name=l_xdut_INN sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 -110 0 0 {name=l_xdut_VCM sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 -90 0 0 {name=l_xdut_IBIAS sig_type=std_logic lab=ibias}
C {lab_pin.sym} -120 -70 0 0 {name=l_xdut_PH1 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -120 -50 0 0 {name=l_xdut_PH1B sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -120 -30 0 0 {name=l_xdut_PH2 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -120 -10 0 0 {name=l_xdut_PH2B sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 120 -150 0 1 {name=l_xdut_OUTP sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 -130 0 1 {name=l_xdut_OUTN sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 -110 0 1 {name=l_xdut_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -90 0 1 {name=l_xdut_VSS sig_type=std_logic lab=0}
C {vsource.sym} -480 600 0 0 {name=vfp value="dc 'vicm - vcm'"}
C {lab_pin.sym} -480 570 0 0 {name=l_vfp_p sig_type=std_logic lab=inp}
C {lab_pin.sym} -480 630 0 0 {name=l_vfp_m sig_type=std_logic lab=sp0}
C {vsource.sym} -360 600 0 0 {name=vsp value="pwl(0 'vod0/2 + step/2' 't_switch' 'vod0/2 + step/2' 't_switch + 1n' 'vod0/2 - step/2' 't_tones' 'vod0/2 - step/2' 't_tones + 1n' 'vod0/2')"}
C {lab_pin.sym} -360 570 0 0 {name=l_vsp_p sig_type=std_logic lab=sp0}
C {lab_pin.sym} -360 630 0 0 {name=l_vsp_m sig_type=std_logic lab=tp0}
C {vsource.sym} -240 600 0 0 {name=vfn value="dc 'vicm - vcm'"}
C {lab_pin.sym} -240 570 0 0 {name=l_vfn_p sig_type=std_logic lab=inn}
C {lab_pin.sym} -240 630 0 0 {name=l_vfn_m sig_type=std_logic lab=sn0}
C {vsource.sym} -120 600 0 0 {name=vsn value="pwl(0 '-vod0/2 - step/2' 't_switch' '-vod0/2 - step/2' 't_switch + 1n' '-vod0/2 + step/2' 't_tones' '-vod0/2 + step/2' 't_tones + 1n' '-vod0/2')"}
C {lab_pin.sym} -120 570 0 0 {name=l_vsn_p sig_type=std_logic lab=sn0}
C {lab_pin.sym} -120 630 0 0 {name=l_vsn_m sig_type=std_logic lab=tn0}
C {vsource.sym} 0 600 0 0 {name=vtp1 value="sin(0 'tone/2' 'f1' 't_tones')"}
C {lab_pin.sym} 0 570 0 0 {name=l_vtp1_p sig_type=std_logic lab=tp0}
C {lab_pin.sym} 0 630 0 0 {name=l_vtp1_m sig_type=std_logic lab=tp1}
C {vsource.sym} 120 600 0 0 {name=vtn1 value="sin(0 '-tone/2' 'f1' 't_tones')"}
C {lab_pin.sym} 120 570 0 0 {name=l_vtn1_p sig_type=std_logic lab=tn0}
C {lab_pin.sym} 120 630 0 0 {name=l_vtn1_m sig_type=std_logic lab=tn1}
C {vsource.sym} 240 600 0 0 {name=vtp2 value="sin(0 'tone/2' 'f2' 't_tones')"}
C {lab_pin.sym} 240 570 0 0 {name=l_vtp2_p sig_type=std_logic lab=tp1}
C {lab_pin.sym} 240 630 0 0 {name=l_vtp2_m sig_type=std_logic lab=tp2}
C {vsource.sym} 360 600 0 0 {name=vtn2 value="sin(0 '-tone/2' 'f2' 't_tones')"}
C {lab_pin.sym} 360 570 0 0 {name=l_vtn2_p sig_type=std_logic lab=tn1}
C {lab_pin.sym} 360 630 0 0 {name=l_vtn2_m sig_type=std_logic lab=tn2}
C {vsource.sym} 480 600 0 0 {name=vtp3 value="sin(0 'tone/2' 'f3' 't_tones')"}
C {lab_pin.sym} 480 570 0 0 {name=l_vtp3_p sig_type=std_logic lab=tp2}
C {lab_pin.sym} 480 630 0 0 {name=l_vtp3_m sig_type=std_logic lab=tp3}
C {vsource.sym} 600 600 0 0 {name=vtn3 value="sin(0 '-tone/2' 'f3' 't_tones')"}
C {lab_pin.sym} 600 570 0 0 {name=l_vtn3_p sig_type=std_logic lab=tn2}
C {lab_pin.sym} 600 630 0 0 {name=l_vtn3_m sig_type=std_logic lab=tn3}
C {vsource.sym} 720 600 0 0 {name=vtp4 value="sin(0 'tone/2' 'f4' 't_tones')"}
C {lab_pin.sym} 720 570 0 0 {name=l_vtp4_p sig_type=std_logic lab=tp3}
C {lab_pin.sym} 720 630 0 0 {name=l_vtp4_m sig_type=std_logic lab=tp4}
C {vsource.sym} 840 600 0 0 {name=vtn4 value="sin(0 '-tone/2' 'f4' 't_tones')"}
C {lab_pin.sym} 840 570 0 0 {name=l_vtn4_p sig_type=std_logic lab=tn3}
C {lab_pin.sym} 840 630 0 0 {name=l_vtn4_m sig_type=std_logic lab=tn4}
C {vsource.sym} 960 600 0 0 {name=vtp5 value="sin(0 'tone/2' 'f5' 't_tones')"}
C {lab_pin.sym} 960 570 0 0 {name=l_vtp5_p sig_type=std_logic lab=tp4}
C {lab_pin.sym} 960 630 0 0 {name=l_vtp5_m sig_type=std_logic lab=tp5}
C {vsource.sym} 1080 600 0 0 {name=vtn5 value="sin(0 '-tone/2' 'f5' 't_tones')"}
C {lab_pin.sym} 1080 570 0 0 {name=l_vtn5_p sig_type=std_logic lab=tn4}
C {lab_pin.sym} 1080 630 0 0 {name=l_vtn5_m sig_type=std_logic lab=tn5}
C {vsource.sym} 1200 600 0 0 {name=vtp6 value="sin(0 'tone/2' 'f6' 't_tones')"}
C {lab_pin.sym} 1200 570 0 0 {name=l_vtp6_p sig_type=std_logic lab=tp5}
C {lab_pin.sym} 1200 630 0 0 {name=l_vtp6_m sig_type=std_logic lab=tp6}
C {vsource.sym} 1320 600 0 0 {name=vtn6 value="sin(0 '-tone/2' 'f6' 't_tones')"}
C {lab_pin.sym} 1320 570 0 0 {name=l_vtn6_p sig_type=std_logic lab=tn5}
C {lab_pin.sym} 1320 630 0 0 {name=l_vtn6_m sig_type=std_logic lab=tn6}
C {vsource.sym} 1440 600 0 0 {name=vtp7 value="sin(0 'tone/2' 'f7' 't_tones')"}
C {lab_pin.sym} 1440 570 0 0 {name=l_vtp7_p sig_type=std_logic lab=tp6}
C {lab_pin.sym} 1440 630 0 0 {name=l_vtp7_m sig_type=std_logic lab=outn}
C {vsource.sym} 1560 600 0 0 {name=vtn7 value="sin(0 '-tone/2' 'f7' 't_tones')"}
C {lab_pin.sym} 1560 570 0 0 {name=l_vtn7_p sig_type=std_logic lab=tn6}
C {lab_pin.sym} 1560 630 0 0 {name=l_vtn7_m sig_type=std_logic lab=outp}
C {capa.sym} 0 900 0 0 {name=cp value='cload' m=1}
C {lab_pin.sym} 0 870 0 0 {name=l_cp_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 930 0 0 {name=l_cp_m sig_type=std_logic lab=0}
C {capa.sym} 120 900 0 0 {name=cn value='cload' m=1}
C {lab_pin.sym} 120 870 0 0 {name=l_cn_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 930 0 0 {name=l_cn_m sig_type=std_logic lab=0}
C {vsource.sym} -480 1200 0 0 {name=vsupply value="'vdd'"}
C {lab_pin.sym} -480 1170 0 0 {name=l_vsupply_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 1230 0 0 {name=l_vsupply_m sig_type=std_logic lab=0}
C {vsource.sym} -360 1200 0 0 {name=vref value="'vcm'"}
C {lab_pin.sym} -360 1170 0 0 {name=l_vref_p sig_type=std_logic lab=vcm0}
C {lab_pin.sym} -360 1230 0 0 {name=l_vref_m sig_type=std_logic lab=0}
C {res.sym} -240 1200 0 0 {name=rcm value=100 m=1}
C {lab_pin.sym} -240 1170 0 0 {name=l_rcm_P sig_type=std_logic lab=vcm0}
C {lab_pin.sym} -240 1230 0 0 {name=l_rcm_M sig_type=std_logic lab=vcm}
C {vsource.sym} -120 1200 0 0 {name=vbias value="'vdd'"}
C {lab_pin.sym} -120 1170 0 0 {name=l_vbias_p sig_type=std_logic lab=vbias}
C {lab_pin.sym} -120 1230 0 0 {name=l_vbias_m sig_type=std_logic lab=0}
C {isource.sym} 0 1200 0 0 {name=ib value='ibias'}
C {lab_pin.sym} 0 1170 0 0 {name=l_ib_p sig_type=std_logic lab=vbias}
C {lab_pin.sym} 0 1230 0 0 {name=l_ib_m sig_type=std_logic lab=ibias0}
C {res.sym} 120 1200 0 0 {name=rib value=100 m=1}
C {lab_pin.sym} 120 1170 0 0 {name=l_rib_P sig_type=std_logic lab=ibias0}
C {lab_pin.sym} 120 1230 0 0 {name=l_rib_M sig_type=std_logic lab=ibias}
C {vsource.sym} 240 1200 0 0 {name=vph1 value="pulse(0 'vdd' 'gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')"}
C {lab_pin.sym} 240 1170 0 0 {name=l_vph1_p sig_type=std_logic lab=ph1}
C {lab_pin.sym} 240 1230 0 0 {name=l_vph1_m sig_type=std_logic lab=0}
C {vsource.sym} 360 1200 0 0 {name=vph1b value="pulse('vdd' 0 'gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')"}
C {lab_pin.sym} 360 1170 0 0 {name=l_vph1b_p sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 360 1230 0 0 {name=l_vph1b_m sig_type=std_logic lab=0}
C {vsource.sym} 480 1200 0 0 {name=vph2 value="pulse(0 'vdd' 'period/2 + gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')"}
C {lab_pin.sym} 480 1170 0 0 {name=l_vph2_p sig_type=std_logic lab=ph2}
C {lab_pin.sym} 480 1230 0 0 {name=l_vph2_m sig_type=std_logic lab=0}
C {vsource.sym} 600 1200 0 0 {name=vph2b value="pulse('vdd' 0 'period/2 + gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')"}
C {lab_pin.sym} 600 1170 0 0 {name=l_vph2b_p sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 600 1230 0 0 {name=l_vph2b_m sig_type=std_logic lab=0}
C {code_shown.sym} 800 600 0 0 {name=control only_toplevel=false value="* METHOD
* Each input is the opposite output shifted by VICM - VCM, so the OTA runs in unity differential
* feedback at its own input common mode. A further shift of vod0 holds the differential output
* away from zero. The DC loop gain is the change of the differential output over the change of the
* differential input (the static error) for steps of plus and minus step/2 on each side about vod0,
* each averaged over hold clock periods after wait. Seven tones in the same sources then give the
* loop gain vod/vid at each frequency (benches/ota_loop_post.py), and the phase margin where it
* falls through one. The tones sit between the clock's harmonics, at whole cycles of the window of
* four periods. The extracted netlist renumbers the OTA's devices, so the tail current is read by
* ota_bias on the schematic.
.param vdd=1.8 vicm=0.3 vcm=0.9 ibias=5u step=0.1 tone=4m vod0=0
.param period=1.5625u gap=10n edge=2n wait=16 hold=2
.param t_switch='(wait + hold)*period' t_tones='2*(wait + hold)*period'
.param f1='2.75/period' f2='5.5/period' f3='8.75/period' f4='11.25/period' f5='15.25/period' f6='22.5/period' f7='31.25/period'
.param cout=3.4p ch1=2.96p csum=4.69p cin=0.1p
.param cload='cout + ch1 * (csum + cin) / (ch1 + csum + cin)'
.csparam high_from='wait*period'
.csparam high_to='t_switch'
.csparam low_from='t_switch + wait*period'
.csparam low_to='t_tones'
.csparam dft_from='t_tones + period'
.csparam dft_to='t_tones + 5*period'
.csparam tone1='f1'
.csparam tone2='f2'
.csparam tone3='f3'
.csparam tone4='f4'
.csparam tone5='f5'
.csparam tone6='f6'
.csparam tone7='f7'
.ic v(xdut.ctrl)=0.8 v(outp)='vcm + vod0/2' v(outn)='vcm - vod0/2'
.control
set num_threads=1
tran 0.5n $&dft_to 0 1n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let icm = (v(inp) + v(inn)) / 2
meas tran vod_high avg vod from=$&high_from to=$&high_to
meas tran vid_high avg vid from=$&high_from to=$&high_to
meas tran vod_low avg vod from=$&low_from to=$&low_to
meas tran vid_low avg vid from=$&low_from to=$&low_to
meas tran icm_avg avg icm from=$&low_from to=$&low_to
meas tran supply_avg avg i(vsupply) from=$&low_from to=$&low_to
let gain_db = 20 * log10(abs((vod_high - vod_low) / (vid_high - vid_low)))
let icm_v = icm_avg
let idd_ua = -supply_avg * 1e6
print gain_db icm_v idd_ua
linearize vod vid
set wr_singlescale
set wr_vecnames
wrdata ota_loop_record.txt vod vid
echo tones=$&tone1:$&tone2:$&tone3:$&tone4:$&tone5:$&tone6:$&tone7 start=$&dft_from stop=$&dft_to > ota_loop_tones.txt
.endc"}
