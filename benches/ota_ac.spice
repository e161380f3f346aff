OTA open loop in AC, the second method for the gain and phase margin of ota_loop
* The clocks are held with the switched capacitors on the outputs, so the switched capacitor's load
* (1 / (640 kHz Cs)) is absent and the gain reads higher than in the clocked loop. A servo through a
* large inductor holds the common-mode control node at DC only, and the differential loop is closed at
* DC through inductors and opened in AC through large capacitors. The drive of INP alone reaches the
* differential input whole, so the noise referred to it is the OTA's differential input noise.
.param vdd=1.8 vicm=0.3 vcm=0.9 ibias=5u
.param cout=3.4p ch1=2.96p csum=4.69p cin=0.1p
.param cload='cout + ch1 * (csum + cin) / (ch1 + csum + cin)'

xdut inp inn vcm ibias 0 vdd vdd 0 outp outn vdd 0 ota

* LOOP CLOSED AT DC, OPEN IN AC
lfp inp fp 1e9
vfp fp outn dc 'vicm - vcm'
lfn inn fn 1e9
vfn fn outp dc 'vicm - vcm'
cdrivep inp drivep 1
cdriven inn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
cp outp 0 'cload'
cn outn 0 'cload'

* COMMON-MODE SERVO AT DC
lservo xdut.ctrl servo 1e9
bservo servo 0 v = v(ibias) + 100 * ((v(outp) + v(outn)) / 2 - 0.9)

* SUPPLIES AND BIAS
vsupply vdd 0 'vdd'
vref vcm0 0 'vcm'
rcm vcm0 vcm 100
vbias vbias 0 'vdd'
ib vbias ibias0 'ibias'
rib ibias0 ibias 100

.nodeset v(xdut.ctrl)=0.8 v(ibias)=0.8 v(outp)=0.9 v(outn)=0.9 v(inp)=0.3 v(inn)=0.3

.control
set num_threads=1
op
let outcm_v = (v(outp) + v(outn)) / 2
print outcm_v
ac dec 50 10 1g
let loop = (v(outp) - v(outn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf_hz / 1e6
print gain_db ugf_mhz pm_deg
noise v(outp, outn) vdrivep lin 1 80k 80k
setplot noise1
let noise_nv = inoise_spectrum * 1e9
print noise_nv
.endc
.end
