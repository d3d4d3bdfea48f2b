v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=d}
N 20 -80 100 -80 {lab=d}
N -100 0 -20 0 {lab=g}
N 20 30 20 80 {lab=s}
N 20 80 100 80 {lab=s}
N 20 0 240 0 {lab=vss}
N 240 0 240 140 {lab=vss}
N 240 140 300 140 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=4
L=1
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {guardring_p.sym} 240 140 0 0 {name=x1 W=4 L=4 fingers=1 mult=1}
C {iopin.sym} 100 -80 0 0 {name=p1 lab=d sim_pinnumber=1}
C {ipin.sym} -100 0 0 0 {name=p2 lab=g sim_pinnumber=2}
C {iopin.sym} 100 80 0 0 {name=p3 lab=s sim_pinnumber=3}
C {iopin.sym} 300 140 0 0 {name=p4 lab=vss sim_pinnumber=4}
T {Two fingers of 2 um} -100 -140 0 0 0.3 0.3 {}
