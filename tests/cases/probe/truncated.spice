* Two-pole stand-in of the CSA, cut off inside the csa
* The first stage gives 100 with its pole at 66.3 kHz, the second 48 into 6 kOhm at out.
.subckt csa vdd vss ibias in out
rbias ibias vss 1meg
rgate vfb vss 1meg
g1 first vss in vss 1m
r1 first vss 100k
c1 first vss 24p
g2 vss out first vss 8m
ro out vss 6k
x4 in out mimarray W=2.355 L=2.355
