v {xschem version=3.4.7 file_version=1.2}
# Written by xschem/mirrors.tcl, change the script and run it again rather than this file
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf units0=@units0 units1=@units1 units2=@units2 units3=@units3 units4=@units4 units5=@units5 units6=@units6"
template="name=x1 W=2 L=2 nf=2 units0=1 units1=1 units2=1 units3=1 units4=1 units5=1 units6=1"
}
V {}
S {}
E {}
L 4 -60 60 60 60 {}
L 4 60 60 60 -120 {}
L 4 60 -120 -60 -120 {}
L 4 -60 -120 -60 60 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
L 4 60 20 80 20 {}
L 4 60 0 80 0 {}
L 4 60 -20 80 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -60 80 -60 {}
L 4 0 -120 0 -140 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ref dir=in}
B 5 77.5 37.5 82.5 42.5 {name=out1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=out3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=out4 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=out5 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=out6 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {ref} -55 30 0 0 0.2 0.2 {layer=7}
T {out1} 55 30 0 1 0.2 0.2 {layer=7}
T {out2} 55 10 0 1 0.2 0.2 {layer=7}
T {out3} 55 -10 0 1 0.2 0.2 {layer=7}
T {out4} 55 -30 0 1 0.2 0.2 {layer=7}
T {out5} 55 -50 0 1 0.2 0.2 {layer=7}
T {out6} 55 -70 0 1 0.2 0.2 {layer=7}
T {vdd} 5 -115 0 0 0.2 0.2 {layer=7}
T {PMOS mirror} 0 -87 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -190 0 0 0.25 0.25 {}
T {@symname} 60 -190 0 1 0.25 0.25 {}
T {W=@W L=@L nf=@nf units0=@units0 units1=@units1 units2=@units2 units3=@units3 units4=@units4 units5=@units5 units6=@units6} -60 -170 0 0 0.2 0.2 {layer=13}
