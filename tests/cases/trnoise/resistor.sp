* Noisy 1 MOhm resistor carrying 1 uA, sensed into out
* Give the resistor a flicker current density of kf * I^2 / f, which with 1 V across it is 4e-9 V^2 / f.
iflow 0 sense dc 1u
rnoisy sense low 1meg flicker
.model flicker r kf=4e-9 af=2
esense out 0 sense 0 1
