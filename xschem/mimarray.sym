v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L fingers=@fingers mult=@mult"
template="name=x1 W=2.4 L=2.4 fingers=2 mult=1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 -50 0 -8 {}
L 4 -20 -8 20 -8 {}
L 4 -20 8 20 8 {}
L 4 0 8 0 50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=top dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=bottom dir=inout}
T {top} 5 -67.5 0 0 0.2 0.2 {layer=7}
T {bottom} 5 52.5 0 0 0.2 0.2 {layer=7}
T {@name} 45 -50 0 0 0.25 0.25 {}
T {@symname} 45 -30 0 0 0.2 0.2 {}
T {W=@W L=@L} 45 -10 0 0 0.2 0.2 {layer=13}
T {fingers=@fingers mult=@mult} 45 10 0 0 0.2 0.2 {layer=13}
