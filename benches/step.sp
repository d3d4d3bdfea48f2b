* CSA charge step and feedback charge curve
xdut vdd 0 ibias in out csa
vdd vdd 0 {vdd}
iref vdd ibias 0.5u
cdet in 0 100f
cload out 0 250f

* Inject the charge into in as a 1 ns current pulse at 50 ns
icharge 0 in pulse(0 0 50n 0.1n 0.1n 0.9n 1)

* Hold in and out through resistors that stay open during the steps
vhold_in hold_in 0 dc 0
rhold_in hold_in in 1e15
vquiet_out quiet_out 0 dc 0
vlevel level quiet_out dc 0
rhold_out hold_out out 1e15

* Move out down in levels, 2 mV apart up to 40 mV, then coarser up to 1.6 V
* Hold each level for 195 ns near zero and 295 ns beyond, so that the internal nodes settle.
vstair hold_out level pwl(
+ 0 0 50n 0
+ 55n -2m 250n -2m 255n -4m 450n -4m 455n -6m 650n -6m 655n -8m 850n -8m
+ 855n -10m 1050n -10m 1055n -12m 1250n -12m 1255n -14m 1450n -14m 1455n -16m 1650n -16m
+ 1655n -18m 1850n -18m 1855n -20m 2050n -20m 2055n -22m 2250n -22m 2255n -24m 2450n -24m
+ 2455n -26m 2650n -26m 2655n -28m 2850n -28m 2855n -30m 3050n -30m 3055n -32m 3250n -32m
+ 3255n -34m 3450n -34m 3455n -36m 3650n -36m 3655n -38m 3850n -38m 3855n -40m 4050n -40m
+ 4055n -50m 4350n -50m 4355n -60m 4650n -60m 4655n -80m 4950n -80m 4955n -100m 5250n -100m
+ 5255n -150m 5550n -150m 5555n -200m 5850n -200m 5855n -300m 6150n -300m 6155n -400m 6450n -400m
+ 6455n -500m 6750n -500m 6755n -600m 7050n -600m 7055n -700m 7350n -700m 7355n -800m 7650n -800m
+ 7655n -900m 7950n -900m 7955n -1.0 8250n -1.0 8255n -1.1 8550n -1.1 8555n -1.2 8850n -1.2
+ 8855n -1.3 9150n -1.3 9155n -1.4 9450n -1.4 9455n -1.5 9750n -1.5 9755n -1.6 10050n -1.6)

* Integrate the charge that the hold delivers to in, 1 mV a femtocoulomb
fcharge 0 charge vhold_in -1
ccharge charge 0 1p
rcharge charge 0 1e13

.control
set wr_singlescale
set wr_vecnames

* Take the quiescent levels for the holds
op
alter vhold_in dc = $&v(in)
alter vquiet_out dc = $&v(out)

* Step 25 fC finely for the settling time
save v(out) @icharge[current]
alter @icharge[pulse] = [ 0 25u 50n 0.1n 0.1n 0.9n 1 ]
tran 0.1n 3.1u 0 0.2n
wrdata step_25.data v(out) @icharge[current]

* Time the last exit from the band with meas, as a second reading of settle_ns
* Fit the line from time averages over the window, taken about its middle and the mean output.
meas tran meas_out_before find v(out) at=50n
meas tran meas_fit_mean avg v(out) from=1.05u to=3.05u
let centred = time - 2.05u
let moment = centred * (v(out) - meas_fit_mean)
let spread = centred * centred
meas tran meas_fit_moment avg moment from=1.05u to=3.05u
meas tran meas_fit_spread avg spread from=1.05u to=3.05u
let slope = meas_fit_moment / meas_fit_spread
let amplitude = meas_out_before - (meas_fit_mean + slope * (50n - 2.05u))
let outside = abs(v(out) - (meas_fit_mean + slope * centred)) - 0.001 * abs(amplitude)
meas tran meas_band_exit when outside=0 cross=last
let settle_meas_ns = (meas_band_exit - 50n) * 1e9
print settle_meas_ns

* Step the other charges for their amplitudes
foreach charge 1 5 10 15 20
  alter @icharge[pulse] = [ 0 {$charge}u 50n 0.1n 0.1n 0.9n 1 ]
  tran 1n 3.1u
  wrdata step_{$charge}.data v(out) @icharge[current]
end

* Close the holds and read the DC current through in at each level
alter @icharge[pulse] = [ 0 0 50n 0.1n 0.1n 0.9n 1 ]
alter rhold_in = 1k
alter rhold_out = 1k
save i(vhold_in)
dc vlevel 0 -40m -2m
wrdata leak_fine.data i(vhold_in)
dc vlevel -40m -1.6 -20m
wrdata leak_coarse.data i(vhold_in)

* Hold out at each level and read the charge through in
save v(hold_out) v(out) v(charge)
tran 1n 10.05u 0 5n
wrdata curve.data v(hold_out) v(out) v(charge)
.endc
.end
