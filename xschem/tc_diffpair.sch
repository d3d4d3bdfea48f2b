v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -40 -80 -40 {lab=ga}
N 80 -40 160 -40 {lab=gb}
N -160 0 -80 0 {lab=da}
N 80 0 160 0 {lab=db}
N 0 80 0 160 {lab=s}
N -80 40 -120 40 {lab=vss}
N -120 40 -120 200 {lab=vss}
N -120 200 -200 200 {lab=vss}
N -120 200 -40 200 {lab=vss}
C {diffpair_n.sym} 0 0 0 0 {name=x1 W=2 L=1 nf=2 mult=2}
C {guardring_p.sym} -40 200 0 0 {name=x2 W=4 L=4 fingers=1 mult=1}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=ga sim_pinnumber=1}
C {ipin.sym} 160 -40 0 1 {name=p2 lab=gb sim_pinnumber=2}
C {iopin.sym} -160 0 0 1 {name=p3 lab=da sim_pinnumber=3}
C {iopin.sym} 160 0 0 0 {name=p4 lab=db sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=s sim_pinnumber=5}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss sim_pinnumber=6}
T {The body is the substrate, tied by the ring} -200 280 0 0 0.3 0.3 {}
