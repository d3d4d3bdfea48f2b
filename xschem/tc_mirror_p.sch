v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 40 -80 40 {lab=ref}
N 80 40 160 40 {lab=out1}
N 80 20 160 20 {lab=out2}
N 0 -80 0 -120 {lab=vdd}
N 0 -120 0 -160 {lab=vdd}
N 0 -120 140 -120 {lab=vdd}
N 140 -120 140 -150 {lab=vdd}
N 80 180 160 180 {lab=vss}
C {mirror2_p.sym} 0 0 0 0 {name=x1 W=2 L=2 nf=2 units0=2 units1=4 units2=2}
C {guardring_n.sym} 140 -150 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {guardring_p.sym} 80 180 0 0 {name=x3 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -160 40 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {opin.sym} 160 40 0 0 {name=p2 lab=out1 sim_pinnumber=2}
C {opin.sym} 160 20 0 0 {name=p3 lab=out2 sim_pinnumber=3}
C {iopin.sym} 0 -160 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} 160 180 0 0 {name=p5 lab=vss sim_pinnumber=5}
