.subckt comparator inp inn clk oneway q vddp vdd vss
Cw0 phase rstg 1.0e-15
Cw1 phase vss 0.5f
.ends comparator
