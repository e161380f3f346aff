Notch spread from MIM mismatch: the four capacitors that set a, in both matrices and as separate units
.param vdd=1.8 fs=640k
.csparam fs={fs}

* CELLS
x1 res1_cs1p_t res1_cs1p_b res1_cs1n_t res1_cs1n_b res1_ch1p_t res1_ch1p_b res1_ch1n_t res1_ch1n_b res1_crfp_t res1_crfp_b
+ res1_crfn_t res1_crfn_b res1_cs2p_t res1_cs2p_b res1_cs2n_t res1_cs2n_b res1_ch2p_t res1_ch2p_b res1_ch2n_t res1_ch2n_b res1_vss capmat_res1
x2 res2_cs1p_t res2_cs1p_b res2_cs1n_t res2_cs1n_b res2_ch1p_t res2_ch1p_b res2_ch1n_t res2_ch1n_b res2_crfp_t res2_crfp_b
+ res2_crfn_t res2_crfn_b res2_cs2p_t res2_cs2p_b res2_cs2n_t res2_cs2n_b res2_ch2p_t res2_ch2p_b res2_ch2n_t res2_ch2n_b res2_vss capmat_res2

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

* UNIT GROUPS
* Each leaf is its own kit instance, so every unit draws its own mismatch, as in the extracted matrix.
.subckt mim1 t b
x1 t b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
.subckt mim2 t b
x1 t b mim1
x2 t b mim1
.ends
.subckt mim4 t b
x1 t b mim2
x2 t b mim2
.ends
.subckt mim8 t b
x1 t b mim4
x2 t b mim4
.ends
.subckt mim16 t b
x1 t b mim8
x2 t b mim8
.ends

* PLAN OF 29-UNIT CS2 AND CH2, SEPARATE UNITS
xwide_cs2_16 wide_cs2 0 mim16
xwide_cs2_8 wide_cs2 0 mim8
xwide_cs2_4 wide_cs2 0 mim4
xwide_cs2_1 wide_cs2 0 mim1
xwide_ch2_16 wide_ch2 0 mim16
xwide_ch2_8 wide_ch2 0 mim8
xwide_ch2_4 wide_ch2 0 mim4
xwide_ch2_1 wide_ch2 0 mim1
xwide_crf_16 wide_crf 0 mim16
xwide_crf_1 wide_crf 0 mim1
xwide_ch1_16 wide_ch1 0 mim16
xwide_ch1_8 wide_ch1 0 mim8
xwide_ch1_4 wide_ch1 0 mim4
xwide_ch1_1 wide_ch1 0 mim1

* PLAN OF 10-UNIT CS2 AND CH2, SEPARATE UNITS
xnarrow_cs2_8 narrow_cs2 0 mim8
xnarrow_cs2_2 narrow_cs2 0 mim2
xnarrow_ch2_8 narrow_ch2 0 mim8
xnarrow_ch2_2 narrow_ch2 0 mim2
xnarrow_crf_16 narrow_crf 0 mim16
xnarrow_crf_1 narrow_crf 0 mim1
xnarrow_ch1_16 narrow_ch1 0 mim16
xnarrow_ch1_8 narrow_ch1 0 mim8
xnarrow_ch1_4 narrow_ch1 0 mim4
xnarrow_ch1_1 narrow_ch1 0 mim1

* ONE UNIT ALONE
xsingle single 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* TOP PLATES DRIVEN
vwide_cs2 wide_cs2 0 dc 0 ac 1
vwide_ch2 wide_ch2 0 dc 0 ac 1
vwide_crf wide_crf 0 dc 0 ac 1
vwide_ch1 wide_ch1 0 dc 0 ac 1
vnarrow_cs2 narrow_cs2 0 dc 0 ac 1
vnarrow_ch2 narrow_ch2 0 dc 0 ac 1
vnarrow_crf narrow_crf 0 dc 0 ac 1
vnarrow_ch1 narrow_ch1 0 dc 0 ac 1
vsingle single 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let single_ff = -imag(vsingle#branch) / (2 * pi * 1meg) * 1e15
print single_ff
set units = $curplot
setplot const
foreach plan wide narrow
  let a_{$plan} = real(({$units}.v{$plan}_cs2#branch / {$units}.v{$plan}_ch2#branch)
  + * ({$units}.v{$plan}_crf#branch / {$units}.v{$plan}_ch1#branch))
end

* MATRICES, ONE CAPACITOR AT A TIME
* Each figure is kept in the const plot, which every later analysis can still read.
foreach res 1 2
  foreach half p n
    foreach cap cs2 ch2 crf ch1
      alter vres{$res}_{$cap}{$half}_b acmag=1
      ac lin 1 1meg 1meg
      set last = $curplot
      setplot const
      let c_{$cap} = imag({$last}.vres{$res}_{$cap}{$half}_t#branch)
      setplot $last
      alter vres{$res}_{$cap}{$half}_b acmag=0
    end
    setplot const
    let a_res{$res}{$half} = (c_cs2 / c_ch2) * (c_crf / c_ch1)
    setplot $last
  end
end

* a AND NOTCH, fs acos(1 - a/2) / (2 pi) written with atan
foreach plan wide narrow res1p res1n res2p res2n
  let {$plan}_a = a_{$plan}
  let x = 1 - {$plan}_a / 2
  let {$plan}_notch_hz = fs * atan(sqrt(1 - x^2) / x) / (2 * pi)
  print {$plan}_a
  print {$plan}_notch_hz
end
foreach res 1 2
  let res{$res}_notch_hz = (res{$res}p_notch_hz + res{$res}n_notch_hz) / 2
  print res{$res}_notch_hz
end
.endc

.end
