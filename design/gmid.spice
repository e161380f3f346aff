gm/Id tables of nfet_01v8 and pfet_01v8, W = 5 um, at one corner (corner.spice sets the models and temperature)
.include corner.spice

* DEVICES
* Each device has its own drain source and current sense, so a noise run reads one device.
x1 d1 gn 0 bn sky130_fd_pr__nfet_01v8 w=5 l=0.15
vd1 d1 0 dc 0.2
h1 o1 0 vd1 1
x2 d2 gn 0 bn sky130_fd_pr__nfet_01v8 w=5 l=0.5
vd2 d2 0 dc 0.2
h2 o2 0 vd2 1
x3 d3 gn 0 bn sky130_fd_pr__nfet_01v8 w=5 l=1
vd3 d3 0 dc 0.2
h3 o3 0 vd3 1
x4 d4 gn 0 bn sky130_fd_pr__nfet_01v8 w=5 l=2
vd4 d4 0 dc 0.2
h4 o4 0 vd4 1
x5 d5 gn 0 bn sky130_fd_pr__nfet_01v8 w=5 l=4
vd5 d5 0 dc 0.2
h5 o5 0 vd5 1
x6 d6 gn 0 bn sky130_fd_pr__nfet_01v8 w=5 l=8
vd6 d6 0 dc 0.2
h6 o6 0 vd6 1
x7 d7 gp 0 bp sky130_fd_pr__pfet_01v8 w=5 l=0.15
vd7 d7 0 dc -0.2
h7 o7 0 vd7 1
x8 d8 gp 0 bp sky130_fd_pr__pfet_01v8 w=5 l=0.5
vd8 d8 0 dc -0.2
h8 o8 0 vd8 1
x9 d9 gp 0 bp sky130_fd_pr__pfet_01v8 w=5 l=1
vd9 d9 0 dc -0.2
h9 o9 0 vd9 1
x10 d10 gp 0 bp sky130_fd_pr__pfet_01v8 w=5 l=2
vd10 d10 0 dc -0.2
h10 o10 0 vd10 1
x11 d11 gp 0 bp sky130_fd_pr__pfet_01v8 w=5 l=4
vd11 d11 0 dc -0.2
h11 o11 0 vd11 1
x12 d12 gp 0 bp sky130_fd_pr__pfet_01v8 w=5 l=8
vd12 d12 0 dc -0.2
h12 o12 0 vd12 1

* BIAS
* The PMOS gate and body follow the NMOS ones with the opposite sign.
vgn gn 0 dc 0.6 ac 1
egp gp 0 gn 0 -1
vbn bn 0 dc 0
ebp bp 0 bn 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=5
save all @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[gds] @m.x1.msky130_fd_pr__nfet_01v8[cgg] @m.x1.msky130_fd_pr__nfet_01v8[capbd] @m.x1.msky130_fd_pr__nfet_01v8[vdsat] @m.x2.msky130_fd_pr__nfet_01v8[gm] @m.x2.msky130_fd_pr__nfet_01v8[gds] @m.x2.msky130_fd_pr__nfet_01v8[cgg] @m.x2.msky130_fd_pr__nfet_01v8[capbd] @m.x2.msky130_fd_pr__nfet_01v8[vdsat] @m.x3.msky130_fd_pr__nfet_01v8[gm] @m.x3.msky130_fd_pr__nfet_01v8[gds] @m.x3.msky130_fd_pr__nfet_01v8[cgg] @m.x3.msky130_fd_pr__nfet_01v8[capbd] @m.x3.msky130_fd_pr__nfet_01v8[vdsat] @m.x4.msky130_fd_pr__nfet_01v8[gm] @m.x4.msky130_fd_pr__nfet_01v8[gds] @m.x4.msky130_fd_pr__nfet_01v8[cgg] @m.x4.msky130_fd_pr__nfet_01v8[capbd] @m.x4.msky130_fd_pr__nfet_01v8[vdsat] @m.x5.msky130_fd_pr__nfet_01v8[gm] @m.x5.msky130_fd_pr__nfet_01v8[gds] @m.x5.msky130_fd_pr__nfet_01v8[cgg] @m.x5.msky130_fd_pr__nfet_01v8[capbd] @m.x5.msky130_fd_pr__nfet_01v8[vdsat] @m.x6.msky130_fd_pr__nfet_01v8[gm] @m.x6.msky130_fd_pr__nfet_01v8[gds] @m.x6.msky130_fd_pr__nfet_01v8[cgg] @m.x6.msky130_fd_pr__nfet_01v8[capbd] @m.x6.msky130_fd_pr__nfet_01v8[vdsat] @m.x7.msky130_fd_pr__pfet_01v8[gm] @m.x7.msky130_fd_pr__pfet_01v8[gds] @m.x7.msky130_fd_pr__pfet_01v8[cgg] @m.x7.msky130_fd_pr__pfet_01v8[capbd] @m.x7.msky130_fd_pr__pfet_01v8[vdsat] @m.x8.msky130_fd_pr__pfet_01v8[gm] @m.x8.msky130_fd_pr__pfet_01v8[gds] @m.x8.msky130_fd_pr__pfet_01v8[cgg] @m.x8.msky130_fd_pr__pfet_01v8[capbd] @m.x8.msky130_fd_pr__pfet_01v8[vdsat] @m.x9.msky130_fd_pr__pfet_01v8[gm] @m.x9.msky130_fd_pr__pfet_01v8[gds] @m.x9.msky130_fd_pr__pfet_01v8[cgg] @m.x9.msky130_fd_pr__pfet_01v8[capbd] @m.x9.msky130_fd_pr__pfet_01v8[vdsat] @m.x10.msky130_fd_pr__pfet_01v8[gm] @m.x10.msky130_fd_pr__pfet_01v8[gds] @m.x10.msky130_fd_pr__pfet_01v8[cgg] @m.x10.msky130_fd_pr__pfet_01v8[capbd] @m.x10.msky130_fd_pr__pfet_01v8[vdsat] @m.x11.msky130_fd_pr__pfet_01v8[gm] @m.x11.msky130_fd_pr__pfet_01v8[gds] @m.x11.msky130_fd_pr__pfet_01v8[cgg] @m.x11.msky130_fd_pr__pfet_01v8[capbd] @m.x11.msky130_fd_pr__pfet_01v8[vdsat] @m.x12.msky130_fd_pr__pfet_01v8[gm] @m.x12.msky130_fd_pr__pfet_01v8[gds] @m.x12.msky130_fd_pr__pfet_01v8[cgg] @m.x12.msky130_fd_pr__pfet_01v8[capbd] @m.x12.msky130_fd_pr__pfet_01v8[vdsat]
foreach vds 0.15 0.25 0.4 0.6 1.0
  alter vd1 dc=$vds
  alter vd2 dc=$vds
  alter vd3 dc=$vds
  alter vd4 dc=$vds
  alter vd5 dc=$vds
  alter vd6 dc=$vds
  alter vd7 dc=-$vds
  alter vd8 dc=-$vds
  alter vd9 dc=-$vds
  alter vd10 dc=-$vds
  alter vd11 dc=-$vds
  alter vd12 dc=-$vds
  foreach vsb 0 0.3
    alter vbn dc=-$vsb
    dc vgn 0.3 1.8 0.05
    wrdata dc_nfet_0.15_{$vds}_{$vsb}.txt abs(i(vd1)) @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[gds] @m.x1.msky130_fd_pr__nfet_01v8[cgg] @m.x1.msky130_fd_pr__nfet_01v8[capbd] @m.x1.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata dc_nfet_0.5_{$vds}_{$vsb}.txt abs(i(vd2)) @m.x2.msky130_fd_pr__nfet_01v8[gm] @m.x2.msky130_fd_pr__nfet_01v8[gds] @m.x2.msky130_fd_pr__nfet_01v8[cgg] @m.x2.msky130_fd_pr__nfet_01v8[capbd] @m.x2.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata dc_nfet_1_{$vds}_{$vsb}.txt abs(i(vd3)) @m.x3.msky130_fd_pr__nfet_01v8[gm] @m.x3.msky130_fd_pr__nfet_01v8[gds] @m.x3.msky130_fd_pr__nfet_01v8[cgg] @m.x3.msky130_fd_pr__nfet_01v8[capbd] @m.x3.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata dc_nfet_2_{$vds}_{$vsb}.txt abs(i(vd4)) @m.x4.msky130_fd_pr__nfet_01v8[gm] @m.x4.msky130_fd_pr__nfet_01v8[gds] @m.x4.msky130_fd_pr__nfet_01v8[cgg] @m.x4.msky130_fd_pr__nfet_01v8[capbd] @m.x4.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata dc_nfet_4_{$vds}_{$vsb}.txt abs(i(vd5)) @m.x5.msky130_fd_pr__nfet_01v8[gm] @m.x5.msky130_fd_pr__nfet_01v8[gds] @m.x5.msky130_fd_pr__nfet_01v8[cgg] @m.x5.msky130_fd_pr__nfet_01v8[capbd] @m.x5.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata dc_nfet_8_{$vds}_{$vsb}.txt abs(i(vd6)) @m.x6.msky130_fd_pr__nfet_01v8[gm] @m.x6.msky130_fd_pr__nfet_01v8[gds] @m.x6.msky130_fd_pr__nfet_01v8[cgg] @m.x6.msky130_fd_pr__nfet_01v8[capbd] @m.x6.msky130_fd_pr__nfet_01v8[vdsat]
    wrdata dc_pfet_0.15_{$vds}_{$vsb}.txt abs(i(vd7)) @m.x7.msky130_fd_pr__pfet_01v8[gm] @m.x7.msky130_fd_pr__pfet_01v8[gds] @m.x7.msky130_fd_pr__pfet_01v8[cgg] @m.x7.msky130_fd_pr__pfet_01v8[capbd] @m.x7.msky130_fd_pr__pfet_01v8[vdsat]
    wrdata dc_pfet_0.5_{$vds}_{$vsb}.txt abs(i(vd8)) @m.x8.msky130_fd_pr__pfet_01v8[gm] @m.x8.msky130_fd_pr__pfet_01v8[gds] @m.x8.msky130_fd_pr__pfet_01v8[cgg] @m.x8.msky130_fd_pr__pfet_01v8[capbd] @m.x8.msky130_fd_pr__pfet_01v8[vdsat]
    wrdata dc_pfet_1_{$vds}_{$vsb}.txt abs(i(vd9)) @m.x9.msky130_fd_pr__pfet_01v8[gm] @m.x9.msky130_fd_pr__pfet_01v8[gds] @m.x9.msky130_fd_pr__pfet_01v8[cgg] @m.x9.msky130_fd_pr__pfet_01v8[capbd] @m.x9.msky130_fd_pr__pfet_01v8[vdsat]
    wrdata dc_pfet_2_{$vds}_{$vsb}.txt abs(i(vd10)) @m.x10.msky130_fd_pr__pfet_01v8[gm] @m.x10.msky130_fd_pr__pfet_01v8[gds] @m.x10.msky130_fd_pr__pfet_01v8[cgg] @m.x10.msky130_fd_pr__pfet_01v8[capbd] @m.x10.msky130_fd_pr__pfet_01v8[vdsat]
    wrdata dc_pfet_4_{$vds}_{$vsb}.txt abs(i(vd11)) @m.x11.msky130_fd_pr__pfet_01v8[gm] @m.x11.msky130_fd_pr__pfet_01v8[gds] @m.x11.msky130_fd_pr__pfet_01v8[cgg] @m.x11.msky130_fd_pr__pfet_01v8[capbd] @m.x11.msky130_fd_pr__pfet_01v8[vdsat]
    wrdata dc_pfet_8_{$vds}_{$vsb}.txt abs(i(vd12)) @m.x12.msky130_fd_pr__pfet_01v8[gm] @m.x12.msky130_fd_pr__pfet_01v8[gds] @m.x12.msky130_fd_pr__pfet_01v8[cgg] @m.x12.msky130_fd_pr__pfet_01v8[capbd] @m.x12.msky130_fd_pr__pfet_01v8[vdsat]
  end
  alter vbn dc=0
  foreach vgs 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80
    alter vgn dc=$vgs
    noise v(o1) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise nfet 0.15 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o2) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise nfet 0.5 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o3) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise nfet 1 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o4) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise nfet 2 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o5) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise nfet 4 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o6) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise nfet 8 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o7) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise pfet 0.15 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o8) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise pfet 0.5 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o9) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise pfet 1 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o10) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise pfet 2 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o11) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise pfet 4 $vds $vgs $&low $&high" >> noise.txt
    destroy all
    noise v(o12) vgn lin 2 80k 80meg
    setplot previous
    let low = onoise_spectrum[0]
    let high = onoise_spectrum[1]
    echo "noise pfet 8 $vds $vgs $&low $&high" >> noise.txt
    destroy all
  end
end
.endc
.end
