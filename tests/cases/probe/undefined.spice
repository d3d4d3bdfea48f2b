* Two-pole stand-in of the CSA with an undefined subcircuit
* The first stage gives 100 with its pole at 66.3 kHz, the second 48 into 6 kOhm at out.
.subckt csa vdd vss ibias in out
rbias ibias vss 1meg
rgate vfb vss 1meg
g1 first vss in vss 1m
r1 first vss 100k
c1 first vss 24p
g2 vss out first vss 8m
ro out vss 6k
x6 out vss nowhere
x4 in out mimarray W=2.355 L=2.355
x5 vfb out in vdd transistor_p W=0.42 l=4
.ends

* Cf of 25 fF
.subckt mimarray top bottom w=1 l=1
c1 top bottom 25f
.ends mimarray

* Mf as a resistor between drain and source
.subckt transistor_p g d s b w=1 l=1
r1 d s 1e12
.ends transistor_p
