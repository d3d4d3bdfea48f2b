v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -20 -80 -20 {lab=g}
N -160 20 -80 20 {lab=gc}
N 80 0 160 0 {lab=m}
N 0 80 0 160 {lab=d}
N 0 -80 0 -120 {lab=vdd}
N 0 -120 0 -160 {lab=vdd}
N 80 -40 120 -40 {lab=vdd}
N 120 -40 120 -120 {lab=vdd}
N 120 -120 0 -120 {lab=vdd}
N 120 -120 200 -120 {lab=vdd}
N 200 -120 200 -160 {lab=vdd}
N 200 240 280 240 {lab=vss}
C {cascode_p.sym} 0 0 0 0 {name=x1 W=5 L=0.5 Lc=1.5 nf=4 mult=2}
C {guardring_n.sym} 200 -160 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {guardring_p.sym} 200 240 0 0 {name=x3 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -160 -20 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} 160 0 0 0 {name=p2 lab=m sim_pinnumber=2}
C {ipin.sym} -160 20 0 0 {name=p3 lab=gc sim_pinnumber=3}
C {iopin.sym} 0 160 0 0 {name=p4 lab=d sim_pinnumber=4}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} 280 240 0 0 {name=p6 lab=vss sim_pinnumber=6}
T {The source and the body are tied to the n-well ring} -160 -240 0 0 0.3 0.3 {}
