* pair, one wiring capacitor with one net
.subckt pair GA GB S B DA DB
Cw0 B GA 2.0e-15
Cw1 GB 2.0e-15
.ends pair
