* Stand-in CSA that leaves in and out without a DC path
.subckt csa vdd vss ibias in out
rsupply vdd vss 330k
ebias ibias vss vdd vss 0.2
.ends
