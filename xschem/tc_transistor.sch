v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 -60 0 {lab=g}
N 0 80 0 160 {lab=d}
N 0 -80 0 -160 {lab=s}
N 60 0 120 0 {lab=vdd}
N 120 0 120 -120 {lab=vdd}
N 120 -120 200 -120 {lab=vdd}
N 200 -120 260 -120 {lab=vdd}
N 200 240 260 240 {lab=vss}
C {transistor_p.sym} 0 0 0 0 {name=x1 W=0.42 L=4 nf=1 mult=1}
C {guardring_n.sym} 200 -120 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {guardring_p.sym} 200 240 0 0 {name=x3 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -140 0 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} 0 160 0 0 {name=p2 lab=d sim_pinnumber=2}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=s sim_pinnumber=3}
C {iopin.sym} 260 -120 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} 260 240 0 0 {name=p5 lab=vss sim_pinnumber=5}
T {The body is tied to the n-well ring} -140 -240 0 0 0.3 0.3 {}
