* Fingers to merge
.subckt cell vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X1 vss in out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X3 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=2
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=8
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=8
X6 in out sky130_fd_pr__cap_mim_m3_1 l=2.355 w=2.355
X7 in out sky130_fd_pr__cap_mim_m3_1 l=2.355 w=2.355
X8 out in sky130_fd_pr__cap_mim_m3_1 l=2.355 w=2.355
C0 in out 1.5f
C1 out vss 0.25p
.ends
