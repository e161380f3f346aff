MIM units of the kit, one mismatch sample (benches/mim_units.py adds the models and the seed)

* SINGLE UNITS
xunit1 unit1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit3 unit3 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit4 unit4 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit5 unit5 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit6 unit6 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit7 unit7 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xunit8 unit8 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* FOUR SEPARATE UNITS ON ONE NODE
xfour1 four 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfour2 four 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfour3 four 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfour4 four 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* FOUR UNITS AS ONE INSTANCE
xm4 m4 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4

* TOP PLATES DRIVEN
vunit1 unit1 0 dc 0 ac 1
vunit2 unit2 0 dc 0 ac 1
vunit3 unit3 0 dc 0 ac 1
vunit4 unit4 0 dc 0 ac 1
vunit5 unit5 0 dc 0 ac 1
vunit6 unit6 0 dc 0 ac 1
vunit7 unit7 0 dc 0 ac 1
vunit8 unit8 0 dc 0 ac 1
vfour four 0 dc 0 ac 1
vm4 m4 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
foreach name unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 four m4
  let {$name}_ff = -imag(v{$name}#branch) / (2 * pi * real(frequency)) * 1e15
  print {$name}_ff
end
.endc

.end
