* tc_mimarray, cut short in a device line
.subckt tc_mimarray top bottom vss
X0 bottom bottom sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.4 w=
X2 top bottom sky130_fd_pr__cap_
