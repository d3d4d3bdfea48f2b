* Stand-in CSA for the supply bench
.subckt csa vdd vss ibias in out

* Draw 10 uA from vdd
rsupply vdd vss 330k

* Sink the reference at a fifth of vdd
ebias ibias vss vdd vss 0.2

* Hold out at half of vdd, fed back to in through 5 GOhm
ehalf out vss vdd vss 0.5
rfeedback in out 5g
.ends
