* CSA noise through an ideal CR-RC2 shaper
xdut vdd 0 ibias in out csa
vdd vdd 0 {vdd}
iref vdd ibias 0.5u
cdet in 0 100f
cload out 0 250f

* Inject 1 fC into in as a 1 ns current pulse at 50 ns
icharge 0 in dc 0 ac 1 pulse(0 0 50n 0.1n 0.1n 0.9n 1)

* Shape out with one differentiator and two integrators of 0.5 us
* Leave the shaper's resistors noiseless, because only the CSA's noise counts.
ebuffer buffered 0 out 0 1
cdifferentiator buffered differentiated 1p
rdifferentiator differentiated 0 500k noisy=0
efirst first_driven 0 differentiated 0 1
rfirst first_driven first 500k noisy=0
cfirst first 0 1p
esecond second_driven 0 first 0 1
rsecond second_driven shaped 500k noisy=0
csecond shaped 0 1p

.control
op

* Integrate the shaped output noise from 10 Hz to 1 GHz
noise v(shaped) icharge dec 50 10 1g
let noise_uv = onoise_total * 1e6
print noise_uv
set noise = "$&noise_uv"

* Shape a 1 fC step for the signal
* Take the peak of the inverted output, because the CSA inverts and the charge is positive.
* Time the peak where the slope falls through zero, because the maximum touches no level that meas can cross.
alter @icharge[pulse] = [ 0 1u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 3.05u 0 5n
let inverted = v(shaped)[0] - v(shaped)
meas tran shaper_peak max inverted from=50n to=3.05u
let slope = deriv(inverted)
meas tran shaper_peak_time when slope=0 fall=1 td=100n
let shaper_peak_mv = shaper_peak * 1e3
let shaper_peak_ns = (shaper_peak_time - 50.55n) * 1e9
print shaper_peak_mv shaper_peak_ns

* Refer the noise to the input in electrons
let enc_e = $noise * 1e-6 / shaper_peak * 1e-15 / 1.602176634e-19
print enc_e
.endc
.end
