v {xschem version=3.4.7 file_version=1.2}
# Written by xschem/mirrors.tcl, change the script and run it again rather than this file
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf units0=@units0 units1=@units1"
template="name=x1 W=2 L=2 nf=2 units0=1 units1=1"
}
V {}
S {}
E {}
L 4 -60 60 60 60 {}
L 4 60 60 60 -60 {}
L 4 60 -60 -60 -60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
L 4 0 -60 0 -80 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ref dir=in}
B 5 77.5 37.5 82.5 42.5 {name=out1 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {ref} -55 30 0 0 0.2 0.2 {layer=7}
T {out1} 55 30 0 1 0.2 0.2 {layer=7}
T {vdd} 5 -55 0 0 0.2 0.2 {layer=7}
T {PMOS mirror} 0 13 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -130 0 0 0.25 0.25 {}
T {@symname} 60 -130 0 1 0.25 0.25 {}
T {W=@W L=@L nf=@nf units0=@units0 units1=@units1} -60 -110 0 0 0.2 0.2 {layer=13}
