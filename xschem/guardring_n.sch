v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=tie}
T {The tap ring is a wire to the LVS, so this cell holds no device.} 0 40 0 0 0.3 0.3 {}
