* pair, no wiring capacitor on GB
.subckt pair GA GB S B DA DB
Cw0 B GA 2.0e-15
Cw1 DA S 1.0e-15
.ends pair
