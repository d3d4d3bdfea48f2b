* Two-pole stand-in of the CSA, flat as extracted
* Cf is 20 fF of MIM and 5 fF of wiring, and Mf has its source on out.
.subckt csa vdd vss ibias in out
rbias ibias vss 1meg
rgate vfb vss 1meg
g1 first vss in vss 1m
r1 first vss 100k
c1 first vss 24p
g2 vss out first vss 8m
ro out vss 6k
xc1 out in sky130_fd_pr__cap_mim_m3_1 W=2 L=2
c9 in out 5f
xm1 in vfb out vdd sky130_fd_pr__pfet_g5v0d10v5
+ l=4 w=0.42
.ends csa

* MIM capacitor of 20 fF
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 20f
.ends

* PMOS as a resistor between drain and source
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
r1 d s 1e12
.ends
