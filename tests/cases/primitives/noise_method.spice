Output current noise read as in the primitives bench, on a 10 Mohm resistor of known thermal noise
rdut df2 0 10meg
ifold df2 0 dc 0 ac 1
rf2 vf2 df2 10k noisy=0
vf2 vf2 0 dc 0.55

.control
set num_threads=1
noise v(df2) ifold lin 1 80k 80k
setplot noise1
let mirror_noise_pa = onoise_spectrum / 10k * 1e12
print mirror_noise_pa
.endc

.end
