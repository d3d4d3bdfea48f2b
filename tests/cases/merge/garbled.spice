* A device line cut short
.subckt cell vdd vss in out
X0 out in vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
.ends
