v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 -60 0 {lab=g}
N 60 0 140 0 {lab=vss}
N -140 240 -60 240 {lab=g}
N -140 0 -140 240 {lab=g}
N 60 240 140 240 {lab=vdd}
C {gatecap_n.sym} 0 0 0 0 {name=x1 W=4 L=8 nf=5 mult=1}
C {gatecap_p.sym} 0 240 0 0 {name=x2 W=4 L=8 nf=4 mult=2}
C {ipin.sym} -140 0 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} 140 240 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {iopin.sym} 140 0 0 0 {name=p3 lab=vss sim_pinnumber=3}
T {Both gate capacitors, netlisted for the junction terms of tests/gatecap.test} -140 -120 0 0 0.3 0.3 {}
