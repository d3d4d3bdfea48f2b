v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L fingers=@fingers mult=@mult"
template="name=x1 W=4 L=4 fingers=1 mult=1"
}
V {}
S {}
E {}
L 4 0 0 0 20 {}
L 4 -40 20 40 20 {}
L 4 40 20 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 20 {}
L 4 -30 30 30 30 {}
L 4 30 30 30 60 {}
L 4 30 60 -30 60 {}
L 4 -30 60 -30 30 {}
B 5 -2.5 -2.5 2.5 2.5 {name=tie dir=inout}
T {tie} 5 2.5 0 0 0.2 0.2 {layer=7}
T {p+} 0 37.5 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 20 0 0 0.25 0.25 {}
T {@symname} 45 37.5 0 0 0.2 0.2 {}
T {W=@W L=@L fingers=@fingers mult=@mult} 45 52.5 0 0 0.2 0.2 {layer=13}
