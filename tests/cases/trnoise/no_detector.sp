* Noise bench with the detector on out
xdut vdd 0 ibias in out csa
vdd vdd 0 {vdd}
iref vdd ibias 0.5u
cdet out 0 100f
.control
.endc
.end
