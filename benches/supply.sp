* CSA supply current and feedback resistance
xdut vdd 0 ibias in out csa
vdd vdd 0 {vdd}
iref vdd ibias 0.5u
cdet in 0 100f
cload out 0 250f

* Feed in with a unit AC current to read Mf's resistance
iprobe 0 in dc 0 ac 1

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua

* Read Rf at 1 mHz, where Cf and the detector are open and all of the current runs through Mf
ac lin 1 1m 1m
let rf_gohm = real(v(in) - v(out)) / 1e9
print rf_gohm
.endc
.end
