* CSA start-up from a 10 us supply ramp
xdut vdd 0 ibias in out csa
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd ibias 0.5u
cdet in 0 100f
cload out 0 250f

.control
* Take the quiescent level from the operating point at the full supply
op
let quiescent = v(out)

* Ramp the supply from 0 V and watch out from 1 ms after the ramp's end
tran 0.2u 1.11m 0 1u
meas tran out_high max v(out) from=1.01m to=1.11m
meas tran out_low min v(out) from=1.01m to=1.11m
let high_mv = abs(out_high - op1.quiescent) * 1e3
let low_mv = abs(op1.quiescent - out_low) * 1e3
let startup_error_mv = high_mv
if low_mv > high_mv
  let startup_error_mv = low_mv
end
print startup_error_mv
.endc
.end
