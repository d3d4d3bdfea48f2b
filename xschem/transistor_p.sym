v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf mult=@mult"
template="name=x1 W=0.42 L=4 nf=1 mult=1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 0 -40 0 {}
L 4 0 60 0 80 {}
L 4 0 -60 0 -80 {}
L 4 40 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=d dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=s dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
T {g} -35 -10 0 0 0.2 0.2 {layer=7}
T {d} 5 42.5 0 0 0.2 0.2 {layer=7}
T {s} 5 -57.5 0 0 0.2 0.2 {layer=7}
T {b} 35 -10 0 1 0.2 0.2 {layer=7}
T {PMOS} 0 15 0 0 0.2 0.2 {hcenter=true}
T {@name} -40 100 0 0 0.25 0.25 {}
T {@symname} 40 100 0 1 0.25 0.25 {}
T {W=@W L=@L nf=@nf mult=@mult} -40 120 0 0 0.2 0.2 {layer=13}
