v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf mult=@mult"
template="name=x1 W=2 L=2 nf=2 mult=4"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 30 -60 30 {}
L 4 60 30 80 30 {}
L 4 0 -50 0 -70 {}
L 4 -60 30 -15 30 {}
L 4 -15 30 -15 0 {}
L 4 -27 0 27 0 {}
L 4 -27 -10 -27 10 {}
L 4 -32 -13 -32 13 {}
L 4 -32 10 -40 10 {}
L 4 -40 10 -40 30 {}
L 4 -32 -10 -40 -10 {}
L 4 -40 -10 -40 -30 {}
L 4 27 -10 27 10 {}
L 4 32 -13 32 13 {}
L 4 32 10 40 10 {}
L 4 40 10 40 30 {}
L 4 40 30 60 30 {}
L 4 32 -10 40 -10 {}
L 4 40 -10 40 -30 {}
L 4 -40 -30 40 -30 {}
L 4 0 -30 0 -50 {}
P 4 4 -36 -12.5 -32 -10 -36 -7.5 -36 -12.5 {fill=true}
P 4 4 36 -12.5 32 -10 36 -7.5 36 -12.5 {fill=true}
B 5 -82.5 27.5 -77.5 32.5 {name=ref dir=in}
B 5 77.5 27.5 82.5 32.5 {name=out dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {ref} -57.5 32.5 0 0 0.2 0.2 {layer=7}
T {out} 57.5 32.5 0 1 0.2 0.2 {layer=7}
T {vdd} 5 -67.5 0 0 0.2 0.2 {layer=7}
T {@name} -60 55 0 0 0.25 0.25 {}
T {@symname} 60 55 0 1 0.25 0.25 {}
T {W=@W L=@L nf=@nf mult=@mult} -60 75 0 0 0.2 0.2 {layer=13}
