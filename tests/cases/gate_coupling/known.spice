* pair, wiring capacitors of known sums
.subckt pair GA GB S B DA DB
X0 DA GA S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
X1 DB GB S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
Cw0 B GA 2.0e-15
Cw1 B GB 2.5e-15
Cw2 GA GB 1.0e-15
Cw3 GA S 0.5e-15
Cw4 S GB 0.25e-15
Cw5 GA B 0.5e-15
Cw6 DA DB 3.0e-15
.ends pair
