* Small array with one unit an element but e1, which has two, and wiring on e0 and e1
.subckt cdac top e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 vcm vss
X0 top e0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 top e1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 top e1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 top e2 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 top e3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 top e4 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 top e5 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X7 top e6 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 top e7 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X9 top e8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X10 top e9 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X11 top e10 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X12 top e11 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X13 top e12 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X14 top vcm sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X15 vcm vcm sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 e0 top 1e-15
Cw1 top e1 0.5f
Cw2 e0 e1 3e-15
Cw3 top vss 40f
Cw4 top vcm 20f
.ends
