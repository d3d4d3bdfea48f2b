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
N 340 0 380 0 {lab=ref}
N 420 30 420 80 {lab=out2}
N 420 80 480 80 {lab=out2}
N 420 -30 420 -80 {lab=vdd}
N 420 0 440 0 {lab=vdd}
N 440 0 440 -80 {lab=vdd}
N 640 0 680 0 {lab=ref}
N 720 30 720 80 {lab=out3}
N 720 80 780 80 {lab=out3}
N 720 -30 720 -80 {lab=vdd}
N 720 0 740 0 {lab=vdd}
N 740 0 740 -80 {lab=vdd}
N 940 0 980 0 {lab=ref}
N 1020 30 1020 80 {lab=out4}
N 1020 80 1080 80 {lab=out4}
N 1020 -30 1020 -80 {lab=vdd}
N 1020 0 1040 0 {lab=vdd}
N 1040 0 1040 -80 {lab=vdd}
N 1240 0 1280 0 {lab=ref}
N 1320 30 1320 80 {lab=out5}
N 1320 80 1380 80 {lab=out5}
N 1320 -30 1320 -80 {lab=vdd}
N 1320 0 1340 0 {lab=vdd}
N 1340 0 1340 -80 {lab=vdd}
N -140 -80 1340 -80 {lab=vdd}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{units2\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M3
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{units3\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M4
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{units4\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=M5
W=\{W*nf\}
L=\{L\}
nf=\{nf\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
mult=\{units5\}
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 640 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 940 0 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 1240 0 0 0 {name=l5 lab=ref}
C {ipin.sym} -180 80 0 0 {name=p0 lab=ref}
C {opin.sym} 180 80 0 0 {name=p1 lab=out1}
C {opin.sym} 480 80 0 0 {name=p2 lab=out2}
C {opin.sym} 780 80 0 0 {name=p3 lab=out3}
C {opin.sym} 1080 80 0 0 {name=p4 lab=out4}
C {opin.sym} 1380 80 0 0 {name=p5 lab=out5}
C {iopin.sym} 0 -120 0 0 {name=p6 lab=vdd}
T {reference, units0 units} -160 100 0 0 0.3 0.3 {}
T {out1, units1 units} 80 100 0 0 0.3 0.3 {}
T {out2, units2 units} 380 100 0 0 0.3 0.3 {}
T {out3, units3 units} 680 100 0 0 0.3 0.3 {}
T {out4, units4 units} 980 100 0 0 0.3 0.3 {}
T {out5, units5 units} 1280 100 0 0 0.3 0.3 {}
