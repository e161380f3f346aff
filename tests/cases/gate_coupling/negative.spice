* pair, a negative wiring capacitor
.subckt pair GA GB S B DA DB
Cw0 B GA 2.0e-15
Cw1 B GB -2.0e-15
.ends pair
