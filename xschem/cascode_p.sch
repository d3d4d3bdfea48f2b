v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -70 20 -110 {lab=s}
N -20 -40 -60 -40 {lab=g}
N 20 -10 20 10 {lab=m}
N 20 10 20 30 {lab=m}
N 20 10 80 10 {lab=m}
N -20 60 -60 60 {lab=gc}
N 20 90 20 130 {lab=d}
N 20 -40 60 -40 {lab=b}
N 20 60 60 60 {lab=b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -40 0 0 {name=M1
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{mult\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=M2
W=\{W*nf\}
L=\{Lc\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{mult\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} 20 -110 0 0 {name=p1 lab=s}
C {ipin.sym} -60 -40 0 0 {name=p2 lab=g}
C {iopin.sym} 80 10 0 0 {name=p3 lab=m}
C {ipin.sym} -60 60 0 0 {name=p4 lab=gc}
C {iopin.sym} 20 130 0 0 {name=p5 lab=d}
C {iopin.sym} 60 -40 0 0 {name=p6 lab=b}
C {lab_pin.sym} 60 60 0 1 {name=l1 lab=b}
T {lower device, length L} 100 -60 0 0 0.3 0.3 {}
T {upper device, length Lc} 100 60 0 0 0.3 0.3 {}
