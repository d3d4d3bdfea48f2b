v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 -60 0 {lab=g}
N 60 0 140 0 {lab=vdd}
N 200 160 260 160 {lab=vss}
C {gatecap_p.sym} 0 0 0 0 {name=x1 W=4 L=8 nf=4 mult=2}
C {guardring_p.sym} 200 160 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -140 0 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} 140 0 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {iopin.sym} 260 160 0 0 {name=p3 lab=vss sim_pinnumber=3}
T {The rows tap their own well to b, so b on vdd ties the well.} -140 -120 0 0 0.3 0.3 {}
