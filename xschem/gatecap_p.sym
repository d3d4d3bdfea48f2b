v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf mult=@mult"
template="name=x1 W=4 L=8 nf=4 mult=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -5 0 {}
L 4 -5 -20 -5 20 {}
L 4 5 -20 5 20 {}
L 4 5 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
T {g} -35 -15 0 0 0.2 0.2 {layer=7}
T {b} 35 -15 0 1 0.2 0.2 {layer=7}
T {PMOS} 0 22.5 0 0 0.2 0.2 {hcenter=true}
T {@name} -40 60 0 0 0.25 0.25 {}
T {@symname} 40 60 0 1 0.25 0.25 {}
T {W=@W L=@L nf=@nf mult=@mult} -40 80 0 0 0.2 0.2 {layer=13}
