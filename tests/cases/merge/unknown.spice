* A device the merge does not know
.subckt cell vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
.ends
