v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -70 0 -120 {lab=top}
N 0 70 0 120 {lab=bottom}
N 160 120 220 120 {lab=vss}
C {mimarray.sym} 0 0 0 0 {name=x1 W=2.4 L=2.4 fingers=2 mult=1}
C {guardring_p.sym} 160 120 0 0 {name=x2 W=20.62 L=13.24 fingers=1 mult=1}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=top sim_pinnumber=1}
C {iopin.sym} 0 120 0 0 {name=p2 lab=bottom sim_pinnumber=2}
C {iopin.sym} 220 120 0 0 {name=p3 lab=vss sim_pinnumber=3}
T {Two units of 2.4 um} -100 -180 0 0 0.3 0.3 {}
