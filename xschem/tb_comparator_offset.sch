v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {comparator.sym} 0 0 0 0 {name=xcmp}
C {lab_pin.sym} -120 -70 0 0 {name=l_xcmp_INP sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 -50 0 0 {name=l_xcmp_INN sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 -30 0 0 {name=l_xcmp_LATCH sig_type=std_logic lab=latch}
C {lab_pin.sym} 120 -70 0 1 {name=l_xcmp_BIT sig_type=std_logic lab=bit}
C {lab_pin.sym} 120 -50 0 1 {name=l_xcmp_BITB sig_type=std_logic lab=bitb}
C {lab_pin.sym} 120 -30 0 1 {name=l_xcmp_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -10 0 1 {name=l_xcmp_VSS sig_type=std_logic lab=0}
C {vsource.sym} -480 400 0 0 {name=vsupply value="'vdd'"}
C {lab_pin.sym} -480 370 0 1 {name=l_vsupply_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 430 0 1 {name=l_vsupply_m sig_type=std_logic lab=0}
C {vsource.sym} -360 400 0 0 {name=vinp value="'vcm + vin/2'"}
C {lab_pin.sym} -360 370 0 1 {name=l_vinp_p sig_type=std_logic lab=inp}
C {lab_pin.sym} -360 430 0 1 {name=l_vinp_m sig_type=std_logic lab=0}
C {vsource.sym} -240 400 0 0 {name=vinn value="'vcm - vin/2'"}
C {lab_pin.sym} -240 370 0 1 {name=l_vinn_p sig_type=std_logic lab=inn}
C {lab_pin.sym} -240 430 0 1 {name=l_vinn_m sig_type=std_logic lab=0}
C {vsource.sym} -120 400 0 0 {name=vlatch value="pulse(0 'vdd' 'reset' 'edge' 'edge' 'period' '2*period')"}
C {lab_pin.sym} -120 370 0 1 {name=l_vlatch_p sig_type=std_logic lab=latch}
C {lab_pin.sym} -120 430 0 1 {name=l_vlatch_m sig_type=std_logic lab=0}
C {capa.sym} 0 400 0 0 {name=cbit value='cbit' m=1}
C {lab_pin.sym} 0 370 0 1 {name=l_cbit_p sig_type=std_logic lab=bit}
C {lab_pin.sym} 0 430 0 1 {name=l_cbit_m sig_type=std_logic lab=0}
C {capa.sym} 120 400 0 0 {name=cbitb value='cbit' m=1}
C {lab_pin.sym} 120 370 0 1 {name=l_cbitb_p sig_type=std_logic lab=bitb}
C {lab_pin.sym} 120 430 0 1 {name=l_cbitb_m sig_type=std_logic lab=0}
C {code_shown.sym} 800 -600 0 0 {name=control only_toplevel=false value="* METHOD
* The inputs are held at VCM plus and minus vin/2, and every trial starts from the reset state, with the
* latch rising after reset. A bisection of 16 trials between -bound and +bound finds the input at which
* the decision turns. offset_mv is that input, so a comparator with a positive offset needs INP above INN
* by offset_mv to decide high. It is printed only when the decisions at the two bounds differ.
.param vdd=1.8 vcm=0.9 vin=0 bound=40m cbit=100f
.param period=1.5625u reset=100n edge=2n step=0.02n
.csparam t_read='reset + 50n'
.csparam t_stop='reset + 60n'
.csparam t_step='step'
.csparam t_bound='bound'
.csparam half='vdd/2'
.control
set num_threads=1
* Each tran makes a new current plot, so the search keeps its vectors in the const plot.
setplot const
let lo = -t_bound
let hi = t_bound
let ends = 0
foreach v -1 1
  setplot const
  let trial = $v * t_bound
  alterparam vin = $&trial
  reset
  tran $&t_step $&t_stop 0 $&t_step
  meas tran bitv find v(bit) at=$&t_read
  set decision = $&bitv
  setplot const
  destroy all
  if $decision > half
    let ends = ends + $v
  else
    let ends = ends - $v
  end
end
repeat 16
  let mid = (lo + hi) / 2
  alterparam vin = $&mid
  reset
  tran $&t_step $&t_stop 0 $&t_step
  meas tran bitv find v(bit) at=$&t_read
  set decision = $&bitv
  setplot const
  destroy all
  if $decision > half
    let hi = mid
  else
    let lo = mid
  end
end
if ends = 2
  let offset_mv = (lo + hi) / 2 * 1e3
  print offset_mv
else
  echo comparator_offset: the decision does not turn between the bounds
end
.endc"}
