.subckt comparator INP INN LATCH BIT BITB VDD VSS heed=1 lean=0
* heed scales the input, and lean (volts) adds to it toward the held bit
.param gx=20u gin=20u greset=200u gq=100u

* imbalance x, regenerating while LATCH is high and reset while it is low
cx x VSS 1f
bx VSS x i='0.5*(1 + tanh(20*(v(latch,vss)/v(vdd,vss) - 0.5))) * (gin*(heed*v(inp,inn) + lean*v(bit,bitb)/v(vdd,vss)) + gx*v(x,vss)*(1 - v(x,vss)^2)) - 0.5*(1 - tanh(20*(v(latch,vss)/v(vdd,vss) - 0.5))) * greset*v(x,vss)'

* latch outputs, OUTN low as x reaches 1
boutn outn VSS v='v(vdd,vss)*(1 - min(max(v(x,vss), 0), 1))'
boutp outp VSS v='v(vdd,vss)*(1 - min(max(-v(x,vss), 0), 1))'

* SR latch, set and reset as x passes 0.5 and -0.5
cq q VSS 10f
rq q VSS 1T
bq VSS q i='gq*(max(v(x,vss) - 0.5, 0)*(v(vdd,vss) - v(q,vss)) - max(-v(x,vss) - 0.5, 0)*v(q,vss))'
bbit BIT VSS v='v(q,vss)'
bbitb BITB VSS v='v(vdd,vss) - v(q,vss)'
.ends comparator
