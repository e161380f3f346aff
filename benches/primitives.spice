MOS primitives at the OTA's bias: mirror ratios, pair balance, gm, input capacitance and mirror noise
.param vdd=1.8
.param iunit=5u itail=24u vicm=0.3 vfold=0.35
.csparam vicm={vicm}

* MIRROR WITH ITS OUTPUTS AT THE DIODE'S VOLTAGE
xmatch gm 0 0 gm dm2 dm3 mirror
imatch vdd gm dc {iunit}
em2 dm2 0 gm 0 1
em3 dm3 0 gm 0 1

* MIRROR WITH ITS OUTPUTS AT THE FOLD NODE, SEEN THROUGH NOISELESS LOADS
xfold gf 0 0 gf df2 df3 mirror
ifold vdd gf dc {iunit} ac 1
rf2 vf2 df2 10k noisy=0
rf3 vf3 df3 10k noisy=0
vf2 vf2 0 dc {vfold + 4 * iunit * 10k}
vf3 vf3 0 dc {vfold + 4 * iunit * 10k}

* PAIR WITH ITS GATES AT VICM AND ITS DRAINS AT THE FOLD NODE
xpair ga gb s vdd da db inpair
itail vdd s dc {itail}
vga ga 0 dc {vicm} ac 0.5
vgb gb 0 dc {vicm} ac 0.5 180
vda da 0 dc {vfold}
vdb db 0 dc {vfold}

vsupply vdd 0 {vdd}

.control
set num_threads=1

* gm twice: from a differential AC run and from a DC sweep of one gate by 1 mV
ac lin 1 80k 80k
let pair_gm_ua_v = 2 * abs(i(vda)) * 1e6
let pair_cin_ff = abs(imag(i(vga))) / (2 * pi * 80e3 * 0.5) * 1e15
print pair_gm_ua_v pair_cin_ff
set pair_gm = "$&pair_gm_ua_v"
let gate_low = vicm - 0.5m
let gate_high = vicm + 0.5m
dc vga $&gate_low $&gate_high 1m
let pair_gm_dc_ua_v = 2 * abs(i(vda)[1] - i(vda)[0]) / 1m * 1e6
print pair_gm_dc_ua_v

op
let mirror_ratio2 = -i(em2) / @imatch[dc]
let mirror_ratio3 = -i(em3) / @imatch[dc]
let mirror_vgs = v(gm)
let mirror_fold_ratio2 = (v(vf2) - v(df2)) / 10k / @ifold[dc]
let mirror_fold_ratio3 = (v(vf3) - v(df3)) / 10k / @ifold[dc]
let pair_id_a_ua = i(vda) * 1e6
let pair_id_b_ua = i(vdb) * 1e6
let pair_offset_mv = (i(vda) - i(vdb)) / ($pair_gm * 1e-6) * 1e3
let pair_vsg = v(s) - v(ga)
print mirror_ratio2 mirror_ratio3 mirror_vgs mirror_fold_ratio2 mirror_fold_ratio3
print pair_id_a_ua pair_id_b_ua pair_offset_mv pair_vsg

* Output current noise of one 4-unit branch at 80 kHz, with the reference's noise mirrored into it
noise v(df2) ifold lin 1 80k 80k
setplot noise1
let mirror_noise_pa = onoise_spectrum / 10k * 1e12
print mirror_noise_pa
.endc

.end
