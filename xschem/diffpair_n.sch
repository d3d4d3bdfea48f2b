v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -30 -120 -80 {lab=da}
N 120 -30 120 -80 {lab=db}
N -80 0 -40 0 {lab=ga}
N 80 0 40 0 {lab=gb}
N -120 30 -120 80 {lab=s}
N 120 30 120 80 {lab=s}
N -120 80 0 80 {lab=s}
N 0 80 120 80 {lab=s}
N 0 80 0 120 {lab=s}
N -120 0 -160 0 {lab=b}
N 120 0 160 0 {lab=b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 1 {name=M1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -40 0 0 1 {name=p1 lab=ga}
C {ipin.sym} 40 0 0 0 {name=p2 lab=gb}
C {iopin.sym} -120 -80 0 0 {name=p3 lab=da}
C {iopin.sym} 120 -80 0 0 {name=p4 lab=db}
C {iopin.sym} 0 120 0 0 {name=p5 lab=s}
C {iopin.sym} -160 0 0 1 {name=p6 lab=b}
C {lab_pin.sym} 160 0 0 1 {name=l1 lab=b}
T {device A, mult units} -200 -140 0 0 0.3 0.3 {}
T {device B, mult units} 80 -140 0 0 0.3 0.3 {}
