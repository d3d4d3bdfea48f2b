* Stand-in CSA with a resistor that ngspice cannot read
.subckt csa vdd vss ibias in out
rsupply vdd vss 33x0k ohm
ebias ibias vss vdd vss 0.2
ehalf out vss vdd vss 0.5
rfeedback in out 5g
.ends
