* couplings onto the preamp and latch nodes, clk and a mirrored input pair
.subckt comparator inp inn clk oneway q vddp vdd vss
Cw0 clk xp 0.30e-15
Cw1 clk xn 0.25e-15
Cw2 phaseb lp 0.100e-15
Cw3 lp phaseb 0.020e-15
Cw4 phaseb ln 0.115e-15
Cw5 inp xp 1.00e-15
Cw6 inn xn 1.01e-15
Cw7 inp xn 0.10e-15
Cw8 inn xp 0.20e-15
Cw9 clk vss 2.0e-15
Cw10 xp xn 0.5e-15
.ends comparator
