* Small extraction with the larger mirror output second
.subckt csa vdd vss ibias in out
X0 small ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=2 m=2
X1 vss ibias big vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=100 m=100
C0 in out 1f
.ends
