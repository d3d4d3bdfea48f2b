* Noise bench without a control block
xdut vdd 0 ibias in out csa
vdd vdd 0 {vdd}
iref vdd ibias 0.5u
cdet in 0 100f
.end
