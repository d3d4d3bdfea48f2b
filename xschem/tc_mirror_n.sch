v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -30 -80 -30 {lab=ref}
N 80 -30 160 -30 {lab=out}
N 0 70 0 120 {lab=vss}
N 0 120 0 160 {lab=vss}
N 0 120 140 120 {lab=vss}
N 140 120 140 150 {lab=vss}
C {mirror_n.sym} 0 0 0 0 {name=x1 W=2 L=2 nf=2 mult=4}
C {guardring_p.sym} 140 150 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -160 -30 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {opin.sym} 160 -30 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} 0 160 0 0 {name=p3 lab=vss sim_pinnumber=3}
