OTA bias in the unity differential feedback of ota_loop, read from the schematic's devices
* The tail current is the drain current of the tail branch of the PMOS mirror, read by its name in the
* schematic, so this bench runs with --schematic only. Each input is the opposite output shifted by
* VICM - VCM and the CMFB is clocked at 640 kHz, as in ota_loop, with no steps or tones.
.param vdd=1.8 vicm=0.3 vcm=0.9 ibias=5u
.param period=1.5625u gap=10n edge=2n
* The CMFB settles over some 20 periods, so the figures are read over the same two periods as
* the second window of ota_loop.
.param read_from='34*period' read_to='36*period'
.csparam read_from='read_from'
.csparam read_to='read_to'
.param cout=3.4p ch1=2.96p csum=4.69p cin=0.1p
.param cload='cout + ch1 * (csum + cin) / (ch1 + csum + cin)'

xdut inp inn vcm ibias ph1 ph1b ph2 ph2b outp outn vdd 0 ota
vfp inp outn dc 'vicm - vcm'
vfn inn outp dc 'vicm - vcm'
cp outp 0 'cload'
cn outn 0 'cload'

* SUPPLIES, BIAS AND CLOCKS
vsupply vdd 0 'vdd'
vref vcm0 0 'vcm'
rcm vcm0 vcm 100
vbias vbias 0 'vdd'
ib vbias ibias0 'ibias'
rib ibias0 ibias 100
vph1 ph1 0 pulse(0 'vdd' 'gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')
vph1b ph1b 0 pulse('vdd' 0 'gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')
vph2 ph2 0 pulse(0 'vdd' 'period/2 + gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')
vph2b ph2b 0 pulse('vdd' 0 'period/2 + gap' 'edge' 'edge' 'period/2 - 2*gap - edge' 'period')

.ic v(xdut.ctrl)=0.8 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
save all @m.xdut.xpmirror.xm2.msky130_fd_pr__pfet_01v8[id]
tran 0.5n $&read_to 0 1n
let icm = (v(inp) + v(inn)) / 2
meas tran icm_avg avg icm from=$&read_from to=$&read_to
meas tran tail_avg avg @m.xdut.xpmirror.xm2.msky130_fd_pr__pfet_01v8[id] from=$&read_from to=$&read_to
meas tran supply_avg avg i(vsupply) from=$&read_from to=$&read_to
let icm_v = icm_avg
let tail_ua = abs(tail_avg) * 1e6
let idd_ua = -supply_avg * 1e6
print icm_v tail_ua idd_ua
.endc
.end
