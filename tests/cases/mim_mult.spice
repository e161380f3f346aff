Kit MIM unit multiplied by m and by mult
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* INSTANCES
xone one 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xm10 m10 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=10
xm17 m17 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=17
* The kit reads mult only to scale its mismatch, so this is still one unit.
xmult17 mult17 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=17

* TOP PLATES DRIVEN
vone one 0 dc 0 ac 1
vm10 m10 0 dc 0 ac 1
vm17 m17 0 dc 0 ac 1
vmult17 mult17 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
foreach name one m10 m17 mult17
  let {$name}_f = -imag(v{$name}#branch) / (2 * pi * real(frequency))
  print {$name}_f
end
.endc

.end
