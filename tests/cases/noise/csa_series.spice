* Stand-in CSA of ideal elements with a known series noise
.subckt csa vdd vss ibias in out

* Take the reference into a noiseless resistor
rbias ibias vss 1meg noisy=0

* Make the series noise with a resistor carrying a noiseless current
* Subtract a quiet copy of its DC drop, so that only its thermal and 1/f noise reach the gate.
inoisy vss noisy dc {current}
rnoisy noisy vss flicker r={series}
.model flicker r kf={coefficient} af=2
vquiet quiet vss dc {current * series}
esense gate in noisy quiet 1

* Amplify the gate by -1e5 with 25 fF of feedback
eamplifier out vss gate vss -1e5
cfeedback in out 25f
rfeedback in out 1e12 noisy=0
.ends
