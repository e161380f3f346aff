Comparator latch at its metastable point, for the regeneration time constant by hand
* With LATCH high and both inputs at VCM the operating point is the balanced state from which the
* latch regenerates. The bench prints the transconductance of the two devices that drive OUTN and
* the device capacitance on OUTN, from the schematic's devices, so it runs with --schematic only.
* The capacitance on OUTN adds the drains of its latch and reset devices, the gates of the other
* side's latch devices and the gates of the first inverter.
.param vdd=1.8 vcm=0.9

xcmp vcm vcm vdd bit bitb vdd 0 comparator
vsupply vdd 0 'vdd'
vref vcm 0 'vcm'
cbit bit 0 100f
cbitb bitb 0 100f

.control
set num_threads=1
op
let outp_v = v(xcmp.outp)
let outn_v = v(xcmp.outn)
let gm_n_us = @m.xcmp.xmna.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_p_us = @m.xcmp.xmpa.msky130_fd_pr__pfet_01v8[gm] * 1e6
let c_drain = @m.xcmp.xmna.msky130_fd_pr__nfet_01v8[cdd] + @m.xcmp.xmpa.msky130_fd_pr__pfet_01v8[cdd] + @m.xcmp.xmr1.msky130_fd_pr__pfet_01v8[cdd]
let c_gate = @m.xcmp.xmnb.msky130_fd_pr__nfet_01v8[cgg] + @m.xcmp.xmpb.msky130_fd_pr__pfet_01v8[cgg] + @m.xcmp.xinvn1.xmn.msky130_fd_pr__nfet_01v8[cgg] + @m.xcmp.xinvn1.xmp.msky130_fd_pr__pfet_01v8[cgg]
let c_device_ff = (c_drain + c_gate) * 1e15
let id_n_ua = @m.xcmp.xmna.msky130_fd_pr__nfet_01v8[id] * 1e6
print outp_v outn_v gm_n_us gm_p_us c_device_ff id_n_ua
.endc
.end
