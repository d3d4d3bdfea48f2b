v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -40 -80 -40 {lab=ref}
N 80 -40 160 -40 {lab=out1}
N 80 -20 160 -20 {lab=out2}
N 80 0 160 0 {lab=out3}
N 0 80 0 120 {lab=vss}
N 0 120 0 160 {lab=vss}
N 0 120 140 120 {lab=vss}
N 140 120 140 150 {lab=vss}
C {mirror3_n.sym} 0 0 0 0 {name=x1 W=4 L=8 nf=1 units0=5 units1=20 units2=4 units3=2}
C {guardring_p.sym} 140 150 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {opin.sym} 160 -40 0 0 {name=p2 lab=out1 sim_pinnumber=2}
C {opin.sym} 160 -20 0 0 {name=p3 lab=out2 sim_pinnumber=3}
C {opin.sym} 160 0 0 0 {name=p4 lab=out3 sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss sim_pinnumber=5}
