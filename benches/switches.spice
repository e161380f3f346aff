Transmission gate: on-resistance across the rail, off leakage, and standard-threshold devices of the same widths
.param vdd=1.8
.param vstep=0.025 vtest=1m vleak=0.25
.csparam supply={vdd}
.csparam vstep={vstep}
.csparam vtest={vtest}
.csparam mid={vdd / 2}

* TWO SWITCHES ON, A SWEPT, ONE WITH vtest ACROSS IT
* The difference of their currents over vtest is the on-conductance at each point of the sweep.
xon0 a vdd 0 vdd y0 0 tgate
xon1 a vdd 0 vdd y1 0 tgate
va a 0 dc 0.9
vy0 y0 a dc 0 ac 1
vy1 y1 a dc {vtest}

* STANDARD-THRESHOLD DEVICES OF THE SAME WIDTHS AT THEIR SHORTEST LENGTH, FOR COMPARISON ONLY
xsn0 a vdd s0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2
xsp0 a 0 s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4
xsn1 a vdd s1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2
xsp1 a 0 s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4
vs0 s0 a dc 0
vs1 s1 a dc {vtest}

* SWITCH OFF WITH vleak EACH SIDE OF MID-RAIL
xoff la 0 vdd vdd ly 0 tgate
vla la 0 dc {vdd / 2 + vleak}
vly ly 0 dc {vdd / 2 - vleak}

vsupply vdd 0 {vdd}

.control
set num_threads=1

dc va 0 $&supply $&vstep
let ron = vtest / abs(i(vy1) - i(vy0))
let ron_std = vtest / abs(i(vs1) - i(vs0))
let ron_peak_kohm = vecmax(ron) / 1k
let ron_std_peak_kohm = vecmax(ron_std) / 1k
let k = 0
let ron_peak_v = 0
while k < length(ron)
  if ron[k] = vecmax(ron)
    let ron_peak_v = v(a)[k]
  end
  let k = k + 1
end
print ron_peak_kohm ron_peak_v ron_std_peak_kohm

* Mid-rail and the summing-node level, from the same current difference
alter va dc = mid
op
let ron_mid_kohm = vtest / abs(i(vy1) - i(vy0)) / 1k
let ioff_pa = abs(i(vla)) * 1e12
print ron_mid_kohm ioff_pa
alter va dc = 0.3
op
let ron_low_kohm = vtest / abs(i(vy1) - i(vy0)) / 1k
print ron_low_kohm

* Second method at mid-rail: the small-signal current of a 1 V AC test source
alter va dc = mid
ac lin 1 1k 1k
let ron_mid_ac_kohm = 1 / abs(real(i(vy0))) / 1k
print ron_mid_ac_kohm
.endc

.end
