v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 -60 0 {lab=ga}
N 0 80 0 160 {lab=da}
N 0 -80 0 -160 {lab=sa}
N 60 0 120 0 {lab=vdd}
N 120 0 120 -120 {lab=vdd}
N 120 -120 200 -120 {lab=vdd}
N 200 -120 260 -120 {lab=vdd}
N 360 0 440 0 {lab=gb}
N 500 80 500 160 {lab=db}
N 500 -80 500 -120 {lab=sb}
N 500 -120 500 -160 {lab=sb}
N 500 -120 620 -120 {lab=sb}
N 560 0 620 0 {lab=sb}
N 620 0 620 -120 {lab=sb}
N 620 -120 700 -120 {lab=sb}
N 200 240 260 240 {lab=vss}
C {transistor_p.sym} 0 0 0 0 {name=x1 W=4 L=1 nf=4 mult=1}
C {transistor_p.sym} 500 0 0 0 {name=x2 W=4 L=1 nf=4 mult=1}
C {guardring_n.sym} 200 -120 0 0 {name=x3 W=11.41 L=8.59 fingers=1 mult=1}
C {guardring_n.sym} 700 -120 0 0 {name=x4 W=11.41 L=8.59 fingers=1 mult=1}
C {guardring_p.sym} 200 240 0 0 {name=x5 W=28.72 L=11.01 fingers=1 mult=1}
C {ipin.sym} -140 0 0 0 {name=p1 lab=ga sim_pinnumber=1}
C {iopin.sym} 0 160 0 0 {name=p2 lab=da sim_pinnumber=2}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=sa sim_pinnumber=3}
C {ipin.sym} 360 0 0 0 {name=p4 lab=gb sim_pinnumber=4}
C {iopin.sym} 500 160 0 0 {name=p5 lab=db sim_pinnumber=5}
C {iopin.sym} 500 -160 0 0 {name=p6 lab=sb sim_pinnumber=6}
C {iopin.sym} 260 -120 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 260 240 0 0 {name=p8 lab=vss sim_pinnumber=8}
T {Device a's body is tied to the vdd well ring} -140 -240 0 0 0.3 0.3 {}
T {Device b's body and source are tied to the sb well ring} 360 -240 0 0 0.3 0.3 {}
T {Substrate ring around both wells} 40 260 0 0 0.3 0.3 {}
