* Extraction without wiring
.subckt csa vdd vss ibias in out
X0 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=100 m=100
.ends
