* CSA netlist with M3's gate on vcp
.subckt csa vdd vss ibias in out
*.PININFO vdd:B vss:B ibias:I in:I out:O
x1 vdd in input_drain vcp out vdd cascode_p W=4 L=0.5 Lc=4 nf=10 mult=1
x2 vcp out load_source vss transistor_n W=4 L=2 nf=13 mult=1
x3 ibias load_source shift vfb vss mirror3_n W=4 L=8 nf=1 units0=5 units1=100 units2=2 units3=1
x4 in out mimarray W=2.355 L=2.355 fingers=2 mult=1
x5 vfb out in vdd transistor_p W=0.42 L=4 nf=1 mult=1
x6 vcp_reference vcp_stack vdd vdd transistor_p W=0.42 L=20 nf=2 mult=1
x7 vcp_reference vcp_reference vcp_stack vdd transistor_p W=4 L=20 nf=1 mult=1
x8 shift shift vcp_reference vcp_reference transistor_p W=4 L=1 nf=4 mult=1
x9 vcp_reference follower_stack vdd vdd transistor_p W=0.42 L=20 nf=2 mult=3
x10 vcp_reference vcp follower_stack vdd transistor_p W=4 L=20 nf=1 mult=3
x11 shift vss vcp vcp transistor_p W=4 L=1 nf=4 mult=3
x12 vcp_reference vcn_copy vdd vdd transistor_p W=0.42 L=20 nf=2 mult=1
x13 vcp_reference vcn vcn_copy vdd transistor_p W=4 L=20 nf=1 mult=1
x14 vcn vcn vcn_stack vss transistor_n W=0.42 L=8 nf=1 mult=1
x15 vcn vcn_stack vcn_tail vss transistor_n W=0.42 L=20 nf=1 mult=1
x16 vcn vcn_tail vss vss transistor_n W=0.42 L=20 nf=1 mult=1
x17 replica replica vdd vdd transistor_p W=4 L=0.5 nf=5 mult=1
x18 vfb vfb replica vdd transistor_p W=0.42 L=4 nf=1 mult=50
x19 vcn vdd vdd vdd transistor_p W=4 L=8 nf=44 mult=1
x20 vcp_reference vdd vdd vdd transistor_p W=4 L=8 nf=22 mult=1
x21 shift vdd vdd vdd transistor_p W=4 L=8 nf=22 mult=1
.ends

* expanding   symbol:  cascode_p.sym # of pins=6
.subckt cascode_p s g m gc d b  W=5 L=0.5 Lc=1.5 nf=4 mult=2
*.PININFO s:B g:I m:B gc:I d:B b:B
XM1 m g s b sky130_fd_pr__pfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={mult} m={mult}
XM2 d gc m b sky130_fd_pr__pfet_g5v0d10v5 L={Lc} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={mult}
+ m={mult}
.ends


* expanding   symbol:  transistor_n.sym # of pins=4
.subckt transistor_n g d s b  W=0.42 L=4 nf=1 mult=1
*.PININFO g:I d:B s:B b:B
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={mult} m={mult}
.ends


* expanding   symbol:  mirror3_n.sym # of pins=5
.subckt mirror3_n ref out1 out2 out3 vss  W=2 L=2 nf=2 units0=1 units1=1 units2=1 units3=1
*.PININFO ref:I out1:O out2:O out3:O vss:B
XM0 ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={units0}
+ m={units0}
XM1 out1 ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={units1}
+ m={units1}
XM2 out2 ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={units2}
+ m={units2}
XM3 out3 ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={units3}
+ m={units3}
.ends


* expanding   symbol:  mimarray.sym # of pins=2
.subckt mimarray top bottom  W=2.4 L=2.4 fingers=2 mult=1
*.PININFO top:B bottom:B
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W={W} L={L} MF={fingers*mult} m={fingers*mult}
.ends


* expanding   symbol:  transistor_p.sym # of pins=4
.subckt transistor_p g d s b  W=0.42 L=4 nf=1 mult=1
*.PININFO g:I d:B s:B b:B
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 L={L} W={W*nf} nf={nf} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={mult} m={mult}
.ends
