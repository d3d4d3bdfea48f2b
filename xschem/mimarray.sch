v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -80 {lab=top}
N 0 30 0 80 {lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W=\{W\}
L=\{L\}
MF=\{fingers*mult\}
spiceprefix=X
}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=top}
C {iopin.sym} 0 80 0 0 {name=p2 lab=bottom}
T {fingers by mult active units, the top plate on c0} -120 -160 0 0 0.3 0.3 {}
