v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {comparator.sym} 0 0 0 0 {name=xcmp}
C {lab_pin.sym} -120 -70 0 0 {name=l_xcmp_INP sig_type=std_logic lab=sump}
C {lab_pin.sym} -120 -50 0 0 {name=l_xcmp_INN sig_type=std_logic lab=sumn}
C {lab_pin.sym} -120 -30 0 0 {name=l_xcmp_LATCH sig_type=std_logic lab=latch}
C {lab_pin.sym} 120 -70 0 1 {name=l_xcmp_BIT sig_type=std_logic lab=bit}
C {lab_pin.sym} 120 -50 0 1 {name=l_xcmp_BITB sig_type=std_logic lab=bitb}
C {lab_pin.sym} 120 -30 0 1 {name=l_xcmp_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -10 0 1 {name=l_xcmp_VSS sig_type=std_logic lab=0}
C {capmat_ff.sym} 0 400 0 0 {name=xsum}
C {lab_pin.sym} -120 320 0 0 {name=l_xsum_CFFP_T sig_type=std_logic lab=sump}
C {lab_pin.sym} -120 340 0 0 {name=l_xsum_CFFP_B sig_type=std_logic lab=bottomp}
C {lab_pin.sym} -120 440 0 0 {name=l_xsum_CR2P_T sig_type=std_logic lab=sump}
C {lab_pin.sym} -120 460 0 0 {name=l_xsum_CR2P_B sig_type=std_logic lab=bottomp}
C {lab_pin.sym} 120 320 0 1 {name=l_xsum_CFFN_T sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 340 0 1 {name=l_xsum_CFFN_B sig_type=std_logic lab=bottomn}
C {lab_pin.sym} 120 440 0 1 {name=l_xsum_CR2N_T sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 460 0 1 {name=l_xsum_CR2N_B sig_type=std_logic lab=bottomn}
C {lab_pin.sym} 0 530 0 1 {name=l_xsum_VSS sig_type=std_logic lab=0}
C {vsource.sym} -480 800 0 0 {name=vsupply value="'vdd'"}
C {lab_pin.sym} -480 770 0 1 {name=l_vsupply_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 830 0 1 {name=l_vsupply_m sig_type=std_logic lab=0}
C {vsource.sym} -360 800 0 0 {name=vref value="'vcm'"}
C {lab_pin.sym} -360 770 0 1 {name=l_vref_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} -360 830 0 1 {name=l_vref_m sig_type=std_logic lab=0}
C {vsource.sym} -240 800 0 0 {name=vlatch value="pulse('vdd' 0 'gap' 'edge' 'edge' 'width - lead' 'period')"}
C {lab_pin.sym} -240 770 0 1 {name=l_vlatch_p sig_type=std_logic lab=latch}
C {lab_pin.sym} -240 830 0 1 {name=l_vlatch_m sig_type=std_logic lab=0}
C {vsource.sym} -120 800 0 0 {name=vp2e value="pulse(0 'vdd' 'period/2 + gap' 'edge' 'edge' 'width - lead' 'period')"}
C {lab_pin.sym} -120 770 0 1 {name=l_vp2e_p sig_type=std_logic lab=p2e}
C {lab_pin.sym} -120 830 0 1 {name=l_vp2e_m sig_type=std_logic lab=0}
C {capa.sym} 0 800 0 0 {name=cbit value='cbit' m=1}
C {lab_pin.sym} 0 770 0 1 {name=l_cbit_p sig_type=std_logic lab=bit}
C {lab_pin.sym} 0 830 0 1 {name=l_cbit_m sig_type=std_logic lab=0}
C {capa.sym} 120 800 0 0 {name=cbitb value='cbit' m=1}
C {lab_pin.sym} 120 770 0 1 {name=l_cbitb_p sig_type=std_logic lab=bitb}
C {lab_pin.sym} 120 830 0 1 {name=l_cbitb_m sig_type=std_logic lab=0}
C {vsource.sym} -480 1100 0 0 {name=vdrivep value="pwl(0 'vcm' '0*period + rise' 'vcm' '0*period + rise + edge' 'vcm + k*s0/2' '0*period + fall' 'vcm + k*s0/2' '0*period + fall + edge' 'vcm' '1*period + rise' 'vcm' '1*period + rise + edge' 'vcm + k*s1/2' '1*period + fall' 'vcm + k*s1/2' '1*period + fall + edge' 'vcm' '2*period + rise' 'vcm' '2*period + rise + edge' 'vcm + k*s2/2' '2*period + fall' 'vcm + k*s2/2' '2*period + fall + edge' 'vcm' '3*period + rise' 'vcm' '3*period + rise + edge' 'vcm + k*s3/2' '3*period + fall' 'vcm + k*s3/2' '3*period + fall + edge' 'vcm' '4*period + rise' 'vcm' '4*period + rise + edge' 'vcm + k*s4/2' '4*period + fall' 'vcm + k*s4/2' '4*period + fall + edge' 'vcm' '5*period + rise' 'vcm' '5*period + rise + edge' 'vcm + k*s5/2' '5*period + fall' 'vcm + k*s5/2' '5*period + fall + edge' 'vcm' '6*period + rise' 'vcm' '6*period + rise + edge' 'vcm + k*s6/2' '6*period + fall' 'vcm + k*s6/2' '6*period + fall + edge' 'vcm' '7*period + rise' 'vcm' '7*period + rise + edge' 'vcm + k*s7/2' '7*period + fall' 'vcm + k*s7/2' '7*period + fall + edge' 'vcm' '8*period + rise' 'vcm' '8*period + rise + edge' 'vcm + k*s8/2' '8*period + fall' 'vcm + k*s8/2' '8*period + fall + edge' 'vcm')"}
C {lab_pin.sym} -480 1070 0 1 {name=l_vdrivep_p sig_type=std_logic lab=drivep}
C {lab_pin.sym} -480 1130 0 1 {name=l_vdrivep_m sig_type=std_logic lab=0}
C {vsource.sym} -360 1100 0 0 {name=vdriven value="pwl(0 'vcm' '0*period + rise' 'vcm' '0*period + rise + edge' 'vcm - k*s0/2' '0*period + fall' 'vcm - k*s0/2' '0*period + fall + edge' 'vcm' '1*period + rise' 'vcm' '1*period + rise + edge' 'vcm - k*s1/2' '1*period + fall' 'vcm - k*s1/2' '1*period + fall + edge' 'vcm' '2*period + rise' 'vcm' '2*period + rise + edge' 'vcm - k*s2/2' '2*period + fall' 'vcm - k*s2/2' '2*period + fall + edge' 'vcm' '3*period + rise' 'vcm' '3*period + rise + edge' 'vcm - k*s3/2' '3*period + fall' 'vcm - k*s3/2' '3*period + fall + edge' 'vcm' '4*period + rise' 'vcm' '4*period + rise + edge' 'vcm - k*s4/2' '4*period + fall' 'vcm - k*s4/2' '4*period + fall + edge' 'vcm' '5*period + rise' 'vcm' '5*period + rise + edge' 'vcm - k*s5/2' '5*period + fall' 'vcm - k*s5/2' '5*period + fall + edge' 'vcm' '6*period + rise' 'vcm' '6*period + rise + edge' 'vcm - k*s6/2' '6*period + fall' 'vcm - k*s6/2' '6*period + fall + edge' 'vcm' '7*period + rise' 'vcm' '7*period + rise + edge' 'vcm - k*s7/2' '7*period + fall' 'vcm - k*s7/2' '7*period + fall + edge' 'vcm' '8*period + rise' 'vcm' '8*period + rise + edge' 'vcm - k*s8/2' '8*period + fall' 'vcm - k*s8/2' '8*period + fall + edge' 'vcm')"}
C {lab_pin.sym} -360 1070 0 1 {name=l_vdriven_p sig_type=std_logic lab=driven}
C {lab_pin.sym} -360 1130 0 1 {name=l_vdriven_m sig_type=std_logic lab=0}
C {res.sym} -240 1100 0 0 {name=rdrivep value=100 m=1}
C {lab_pin.sym} -240 1070 0 1 {name=l_rdrivep_p sig_type=std_logic lab=drivep}
C {lab_pin.sym} -240 1130 0 1 {name=l_rdrivep_m sig_type=std_logic lab=bottomp}
C {res.sym} -120 1100 0 0 {name=rdriven value=100 m=1}
C {lab_pin.sym} -120 1070 0 1 {name=l_rdriven_p sig_type=std_logic lab=driven}
C {lab_pin.sym} -120 1130 0 1 {name=l_rdriven_m sig_type=std_logic lab=bottomn}
C {vsource.sym} 0 1100 0 0 {name=vp2eb value="pulse('vdd' 0 'period/2 + gap' 'edge' 'edge' 'width - lead' 'period')"}
C {lab_pin.sym} 0 1070 0 1 {name=l_vp2eb_p sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 0 1130 0 1 {name=l_vp2eb_m sig_type=std_logic lab=0}
C {tgate.sym} 300 1100 0 0 {name=xresetp}
C {lab_pin.sym} 200 1070 0 0 {name=l_xresetp_A sig_type=std_logic lab=sump}
C {lab_pin.sym} 200 1090 0 0 {name=l_xresetp_CLK sig_type=std_logic lab=p2e}
C {lab_pin.sym} 200 1110 0 0 {name=l_xresetp_CLKB sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 200 1130 0 0 {name=l_xresetp_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1070 0 1 {name=l_xresetp_Y sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 1090 0 1 {name=l_xresetp_VSS sig_type=std_logic lab=0}
C {tgate.sym} 600 1100 0 0 {name=xresetn}
C {lab_pin.sym} 500 1070 0 0 {name=l_xresetn_A sig_type=std_logic lab=sumn}
C {lab_pin.sym} 500 1090 0 0 {name=l_xresetn_CLK sig_type=std_logic lab=p2e}
C {lab_pin.sym} 500 1110 0 0 {name=l_xresetn_CLKB sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 500 1130 0 0 {name=l_xresetn_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1070 0 1 {name=l_xresetn_Y sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 1090 0 1 {name=l_xresetn_VSS sig_type=std_logic lab=0}
C {code_shown.sym} 800 -600 0 0 {name=control only_toplevel=false value="* METHOD
* The inputs come from the passive summer's capacitors (capmat_ff, cff and cr2 of each half joined).
* Their bottom plates are driven through 100 ohm, and their top plates are reset to VCM on 2e by the
* project's tgate, as in the modulator. Each period the bottom plates step by k times half the wanted
* input, where k undoes the division by the top plates' own capacitance to VSS, and the latch rises
* where 1e falls. The nine decisions are -vsmall, +vsmall twice, -vsmall twice, +vlarge, -vsmall,
* -vlarge and +vsmall, so small inputs both change and repeat the held bit. Decisions 6 and 8 follow a
* large input of the other sign, so a decision that follows the one before shows as memory. Every
* decision is timed from the latch edge to OUTN and OUTP differing by 90% of the supply, and where the
* bit changes, also to BIT and to BITB crossing half the supply. The bit is read just before the edge
* and at the end of the period. The kickback is the largest move of the inputs from just before the
* latch edge until the reset, differential and common mode. Each decision's figures are printed with
* its number, and benches/comparator_post.py picks the worst of them.
*
* MEASURES OF ONE PASS
* A measure that fails leaves the vector of its name as it was, so every measure and every vector
* derived from one carries the decision's number. A failed measure then leaves its decision without
* that figure, and the post script refuses the run. An if on a missing vector takes its else branch
* without an error, so the post script, not the deck, takes the later of BIT and BITB.
*
* TIME STEP AND CURRENT TOLERANCE
* With steps of 0.1 ns ngspice decided inputs of 1 and 10 mV wrongly at tt, ss and ff, and steps of
* 0.05 ns decided every input right. The kit's MOSFETs split their channel charge 40/60 (xpart = 0),
* so the charge of a switch that is on with no drain-source voltage jumps as that voltage changes
* sign between iterations. At an edge of LATCH or 2e the solver then cut its step to nothing and
* stopped with a timestep too small, at some corners and steps. A current tolerance of 100 pA, far
* below every current the bench reads, lets those steps converge.
.param vdd=1.8 vcm=0.9 period=1.5625u gap=10n edge=2n lead=3n step=0.05n
.param width='period/2 - 2*gap - 2*edge' rise='2*gap' fall='period/2 + gap + 2*edge'
.param vsmall=1m vlarge=0.3 cbit=100f csum=1.2264p cpar=75.9f k='(csum + cpar)/csum'
.param s0='-vsmall' s1='vsmall' s2='vsmall' s3='-vsmall' s4='-vsmall' s5='vlarge' s6='-vsmall'
.param s7='-vlarge' s8='vsmall'
.csparam t_period='period'
.csparam t_edge='gap + edge + width - lead + edge/2'
.csparam t_stop='9*period'
.csparam t_step='step'
.csparam half='vdd/2'
.csparam apart='0.9*vdd'
.option abstol=1e-10
.ic v(sump)='vcm' v(sumn)='vcm'
.control
set num_threads=1
tran $&t_step $&t_stop 0 $&t_step
let vd = v(sump) - v(sumn)
let vc = (v(sump) + v(sumn)) / 2
let split = abs(v(xcmp.outp) - v(xcmp.outn))
compose positive values 0 1 1 0 0 1 0 0 1
compose after values 0 0 0 0 0 0 1 0 1
let decisions = length(positive)
print decisions
foreach n 0 1 2 3 4 5 6 7 8
  let t0 = $n * t_period
  let tb = t0 + t_edge - 3n
  let tw = t0 + t_period / 2
  let tr = t0 + t_period - 5n

  * edge, latch outputs and bit
  meas tran te_$n when v(latch)=$&half rise=1 from=$&t0 to=$&tr
  meas tran tsplit_$n when split=$&apart rise=1 from=$&tb to=$&tr
  meas tran heldv_$n find v(bit) at=$&tb
  meas tran bitv_$n find v(bit) at=$&tr
  meas tran bitbv_$n find v(bitb) at=$&tr
  if (heldv_$n > half) ne (bitv_$n > half)
    meas tran tbit_$n when v(bit)=$&half cross=1 from=$&tb to=$&tr
    meas tran tbitb_$n when v(bitb)=$&half cross=1 from=$&tb to=$&tr
    let delay_bit_ns_$n = (tbit_$n - te_$n) * 1e9
    let delay_bitb_ns_$n = (tbitb_$n - te_$n) * 1e9
    print delay_bit_ns_$n
    print delay_bitb_ns_$n
  end

  * input and kickback
  meas tran vd0_$n find vd at=$&tb
  meas tran vc0_$n find vc at=$&tb
  let kd_$n = abs(vd - vd0_$n)
  let kc_$n = abs(vc - vc0_$n)
  meas tran kdmax_$n max kd_$n from=$&tb to=$&tw
  meas tran kcmax_$n max kc_$n from=$&tb to=$&tw

  let positive_$n = positive[$n]
  let after_large_$n = after[$n]
  let delay_latch_ns_$n = (tsplit_$n - te_$n) * 1e9
  let held_$n = heldv_$n / (2 * half)
  let bit_$n = bitv_$n / (2 * half)
  let bitb_$n = bitbv_$n / (2 * half)
  let vin_mv_$n = vd0_$n * 1e3
  let kick_mv_$n = kdmax_$n * 1e3
  let kick_cm_mv_$n = kcmax_$n * 1e3
  print positive_$n
  print after_large_$n
  print delay_latch_ns_$n
  print held_$n
  print bit_$n
  print bitb_$n
  print vin_mv_$n
  print kick_mv_$n
  print kick_cm_mv_$n
end
meas tran iavg avg i(vsupply) from=$&t_period to=$&t_stop
let idd_ua = -iavg * 1e6
print idd_ua
.endc"}
