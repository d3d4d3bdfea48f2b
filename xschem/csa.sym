v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
L 4 -30 -15 -30 15 {}
L 4 -30 -15 20 0 {}
L 4 -30 15 20 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {vdd} 5 -57.5 0 0 0.2 0.2 {layer=7}
T {vss} 5 42.5 0 0 0.2 0.2 {layer=7}
T {ibias} -55 12.5 0 0 0.2 0.2 {layer=7}
T {in} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {out} 55 -7.5 0 1 0.2 0.2 {layer=7}
T {CSA} 0 30 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -100 0 0 0.25 0.25 {}
T {@symname} 60 -100 0 1 0.25 0.25 {}
