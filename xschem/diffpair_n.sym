v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf mult=@mult"
template="name=x1 W=2 L=1 nf=2 mult=2"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ga dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=gb dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=da dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=db dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=s dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=inout}
T {ga} -55 -50 0 0 0.2 0.2 {layer=7}
T {gb} 55 -50 0 1 0.2 0.2 {layer=7}
T {da} -55 -10 0 0 0.2 0.2 {layer=7}
T {db} 55 -10 0 1 0.2 0.2 {layer=7}
T {b} -55 30 0 0 0.2 0.2 {layer=7}
T {s} 5 42.5 0 0 0.2 0.2 {layer=7}
T {NMOS pair} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -100 0 0 0.25 0.25 {}
T {@symname} 60 -100 0 1 0.25 0.25 {}
T {W=@W L=@L nf=@nf mult=@mult} -60 -80 0 0 0.2 0.2 {layer=13}
