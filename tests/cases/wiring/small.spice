* Small extraction for the wiring sums
.subckt csa vdd vss ibias in out
X0 big ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=100 m=100
X1 small ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=2 m=2
X2 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 mult=5 m=5
C0 in out 1.5f
C1 out in 0.25f
C2 in vss 0.002p
C3 big vss 3e-15
C4 out big 0
.ends
