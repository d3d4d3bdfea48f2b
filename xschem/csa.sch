v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cascode_p.sym} 0 0 0 0 {name=x1 W="tcleval([csa_value m1 W])" L="tcleval([csa_value m1 L])" Lc="tcleval([csa_value m2 L])" nf="tcleval([csa_value m1 fingers])" mult="tcleval([csa_value m1 mult])"}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=in}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=input_drain}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=vcp}
C {lab_pin.sym} 0 80 0 0 {name=l5 lab=out}
C {lab_pin.sym} 80 -40 0 1 {name=l6 lab=vdd}
T {M1 and M2} -100 -160 0 0 0.3 0.3 {}
C {transistor_n.sym} 0 320 0 0 {name=x2 W="tcleval([csa_value m3 W])" L="tcleval([csa_value m3 L])" nf="tcleval([csa_value m3 fingers])" mult="tcleval([csa_value m3 mult])"}
C {lab_pin.sym} -60 320 0 0 {name=l7 lab=vcn}
C {lab_pin.sym} 0 240 0 0 {name=l8 lab=out}
C {lab_pin.sym} 0 400 0 0 {name=l9 lab=load_source}
C {lab_pin.sym} 60 320 0 1 {name=l10 lab=vss}
T {M3} -100 160 0 0 0.3 0.3 {}
C {mirror3_n.sym} 0 640 0 0 {name=x3 W="tcleval([csa_value m4 W])" L="tcleval([csa_value m4 L])" nf="tcleval([csa_value m4 fingers])" units0="tcleval([lindex [csa_units] 0])" units1="tcleval([lindex [csa_units] 1])" units2="tcleval([lindex [csa_units] 2])" units3="tcleval([lindex [csa_units] 3])"}
C {lab_pin.sym} -80 600 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 80 600 0 1 {name=l12 lab=load_source}
C {lab_pin.sym} 80 620 0 1 {name=l13 lab=vcp}
C {lab_pin.sym} 80 640 0 1 {name=l14 lab=vfb}
C {lab_pin.sym} 0 720 0 0 {name=l15 lab=vss}
T {reference, M4 and the bias sinks} -100 480 0 0 0.3 0.3 {}
C {mimarray.sym} 400 160 0 0 {name=x4 W="tcleval([csa_value cf W])" L="tcleval([csa_value cf L])" fingers="tcleval([csa_value cf fingers])" mult="tcleval([csa_value cf mult])"}
C {lab_pin.sym} 400 90 0 0 {name=l16 lab=in}
C {lab_pin.sym} 400 230 0 0 {name=l17 lab=out}
T {Cf} 300 0 0 0 0.3 0.3 {}
C {transistor_p.sym} 700 160 0 0 {name=x5 W="tcleval([csa_value mf W])" L="tcleval([csa_value mf L])" nf="tcleval([csa_value mf fingers])" mult="tcleval([csa_value mf mult])"}
C {lab_pin.sym} 640 160 0 0 {name=l18 lab=vfb}
C {lab_pin.sym} 700 240 0 0 {name=l19 lab=out}
C {lab_pin.sym} 700 80 0 0 {name=l20 lab=in}
C {lab_pin.sym} 760 160 0 1 {name=l21 lab=vdd}
T {Mf} 600 0 0 0 0.3 0.3 {}
C {transistor_p.sym} 1100 0 0 0 {name=x6 W="tcleval([csa_value vcp_top W])" L="tcleval([csa_value vcp_top L])" nf="tcleval([csa_value vcp_top fingers])" mult="tcleval([csa_value vcp_top mult])"}
C {lab_pin.sym} 1040 0 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 1100 80 0 0 {name=l23 lab=vcp_stack}
C {lab_pin.sym} 1100 -80 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1160 0 0 1 {name=l25 lab=vdd}
T {vcp stack} 1000 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 1100 240 0 0 {name=x7 W="tcleval([csa_value vcp_diode W])" L="tcleval([csa_value vcp_diode L])" nf="tcleval([csa_value vcp_diode fingers])" mult="tcleval([csa_value vcp_diode mult])"}
C {lab_pin.sym} 1040 240 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 1100 320 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 1100 160 0 0 {name=l28 lab=vcp_stack}
C {lab_pin.sym} 1160 240 0 1 {name=l29 lab=vdd}
C {transistor_p.sym} 1400 0 0 0 {name=x8 W="tcleval([csa_value vcp_top W])" L="tcleval([csa_value vcp_top L])" nf="tcleval([csa_value vcp_top fingers])" mult="tcleval([csa_value vcp_top mult])"}
C {lab_pin.sym} 1340 0 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 1400 80 0 0 {name=l31 lab=vcn_copy}
C {lab_pin.sym} 1400 -80 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l33 lab=vdd}
T {copy for vcn} 1300 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 1400 240 0 0 {name=x9 W="tcleval([csa_value vcp_diode W])" L="tcleval([csa_value vcp_diode L])" nf="tcleval([csa_value vcp_diode fingers])" mult="tcleval([csa_value vcp_diode mult])"}
C {lab_pin.sym} 1340 240 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 1400 320 0 0 {name=l35 lab=vcn}
C {lab_pin.sym} 1400 160 0 0 {name=l36 lab=vcn_copy}
C {lab_pin.sym} 1460 240 0 1 {name=l37 lab=vdd}
C {transistor_n.sym} 1400 520 0 0 {name=x10 W="tcleval([csa_value vcn_diode W])" L="tcleval([csa_value vcn_diode L])" nf="tcleval([csa_value vcn_diode fingers])" mult="tcleval([csa_value vcn_diode mult])"}
C {lab_pin.sym} 1340 520 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 1400 440 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 1400 600 0 0 {name=l40 lab=vcn_stack}
C {lab_pin.sym} 1460 520 0 1 {name=l41 lab=vss}
T {vcn stack} 1300 360 0 0 0.3 0.3 {}
C {transistor_n.sym} 1400 760 0 0 {name=x11 W="tcleval([csa_value vcn_bottom W])" L="tcleval([csa_value vcn_bottom L])" nf="tcleval([csa_value vcn_bottom fingers])" mult="tcleval([csa_value vcn_bottom mult])"}
C {lab_pin.sym} 1340 760 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1400 680 0 0 {name=l43 lab=vcn_stack}
C {lab_pin.sym} 1400 840 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1460 760 0 1 {name=l45 lab=vss}
C {transistor_p.sym} 1800 0 0 0 {name=x12 W="tcleval([csa_value replica_input W])" L="tcleval([csa_value replica_input L])" nf="tcleval([csa_value replica_input fingers])" mult="tcleval([csa_value replica_input mult])"}
C {lab_pin.sym} 1740 0 0 0 {name=l46 lab=replica}
C {lab_pin.sym} 1800 80 0 0 {name=l47 lab=replica}
C {lab_pin.sym} 1800 -80 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1860 0 0 1 {name=l49 lab=vdd}
T {replica for vfb} 1700 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 1800 240 0 0 {name=x13 W="tcleval([csa_value replica_feedback W])" L="tcleval([csa_value replica_feedback L])" nf="tcleval([csa_value replica_feedback fingers])" mult="tcleval([csa_value replica_feedback mult])"}
C {lab_pin.sym} 1740 240 0 0 {name=l50 lab=vfb}
C {lab_pin.sym} 1800 320 0 0 {name=l51 lab=vfb}
C {lab_pin.sym} 1800 160 0 0 {name=l52 lab=replica}
C {lab_pin.sym} 1860 240 0 1 {name=l53 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=in sim_pinnumber=4}
C {opin.sym} -400 40 0 0 {name=p5 lab=out sim_pinnumber=5}
