v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -80 0 {lab=g}
N 20 -30 60 -30 {lab=b}
N 20 30 60 30 {lab=b}
N 20 0 60 0 {lab=b}
N 60 -30 60 0 {lab=b}
N 60 0 60 30 {lab=b}
N 60 0 100 0 {lab=b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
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
C {ipin.sym} -80 0 0 0 {name=p1 lab=g}
C {iopin.sym} 100 0 0 0 {name=p2 lab=b}
T {Drain, source and body are all on b, so the device is a gate capacitor.} -80 100 0 0 0.3 0.3 {}
