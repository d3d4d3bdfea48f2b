v {xschem version=3.4.7 file_version=1.2}
# Written by xschem/mirrors.tcl, change the script and run it again rather than this file
G {}
K {}
V {}
S {}
E {}
N -120 30 -120 80 {lab=ref}
N -180 80 -120 80 {lab=ref}
N -120 80 0 80 {lab=ref}
N 0 80 0 0 {lab=ref}
N -80 0 0 0 {lab=ref}
N -120 -30 -120 -80 {lab=vdd}
N -140 0 -120 0 {lab=vdd}
N -140 0 -140 -80 {lab=vdd}
N 40 0 80 0 {lab=ref}
N 120 30 120 80 {lab=out1}
N 120 80 180 80 {lab=out1}
N 120 -30 120 -80 {lab=vdd}
N 120 0 140 0 {lab=vdd}
N 140 0 140 -80 {lab=vdd}
N -140 -80 140 -80 {lab=vdd}
N 0 -80 0 -120 {lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 0 0 1 {name=M0
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{units0\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=M1
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{units1\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=ref}
C {ipin.sym} -180 80 0 0 {name=p0 lab=ref}
C {opin.sym} 180 80 0 0 {name=p1 lab=out1}
C {iopin.sym} 0 -120 0 0 {name=p2 lab=vdd}
T {reference, units0 units} -160 100 0 0 0.3 0.3 {}
T {out1, units1 units} 80 100 0 0 0.3 0.3 {}
