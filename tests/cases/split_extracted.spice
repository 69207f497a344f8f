* comparator, extracted by Magic
.subckt comparator inp clk q vddp vdd vss
X0 vddp vss ps vddp sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=5
X1 xp inp ps ps sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=2
X2 ps inp xp ps sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=2
X3 ps ps ps ps sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=2
X4 nt vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=2
X5 vdd xp q vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X6 q xp vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X7 vdd clk rstg vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
Cw0 clk vdd 1.5e-16
Cw1 q vss 2.5e-16
Cw2 vddp vss 1.0e-15
.ends comparator
