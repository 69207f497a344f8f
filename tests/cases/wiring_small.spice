* two logic nets, a preamp node and a supply
.subckt comparator inp inn clk oneway q vddp vdd vss
X0 phase phaseb vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
Cw0 phase rstg 1.0e-15
Cw1 phase vss 0.5e-15
Cw2 rstg vdd 0.25e-15
Cw3 xp vss 2.0e-15
Cw4 vdd vss 3.0e-15
.ends comparator
