* Stand-in CSA for the start-up bench
.subckt csa vdd vss ibias in out

* Sink the reference at a fifth of vdd
ebias ibias vss vdd vss 0.2

* Drive out at half of vdd plus an offset
* Keep the offset at zero in the operating point and in the ramp, and move it by the parameters above and below inside the bench's window, 1.01 ms to 1.11 ms. Add a 20 mV pulse that ends at 1.006 ms, so that a window that opens too early reads 20 mV.
ehalf half vss vdd vss 0.5
voffset out half dc 0 pwl(0 0 0.99m 0 0.991m 20m 1.005m 20m 1.006m 0
+ 1.04m 0 1.041m {above} 1.05m {above} 1.051m 0
+ 1.07m 0 1.071m {-below} 1.08m {-below} 1.081m 0)

* Tie in to out through 5 GOhm
rfeedback in out 5g
.ends
