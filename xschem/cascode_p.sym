v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L Lc=@Lc nf=@nf mult=@mult"
template="name=x1 W=5 L=0.5 Lc=1.5 nf=4 mult=2"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -60 0 -80 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 0 60 0 80 {}
L 4 60 -40 80 -40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=s dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=m dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=gc dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=d dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=b dir=inout}
T {s} 5 -57.5 0 0 0.2 0.2 {layer=7}
T {g} -55 -30 0 0 0.2 0.2 {layer=7}
T {m} 55 -10 0 1 0.2 0.2 {layer=7}
T {gc} -55 10 0 0 0.2 0.2 {layer=7}
T {d} 5 42.5 0 0 0.2 0.2 {layer=7}
T {b} 55 -50 0 1 0.2 0.2 {layer=7}
T {PMOS cascode} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 100 0 0 0.25 0.25 {}
T {@symname} 60 100 0 1 0.25 0.25 {}
T {W=@W L=@L Lc=@Lc nf=@nf mult=@mult} -60 120 0 0 0.2 0.2 {layer=13}
