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
C {lab_pin.sym} 80 620 0 1 {name=l13 lab=shift}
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
C {lab_pin.sym} 1040 0 0 0 {name=l22 lab=vcp_reference}
C {lab_pin.sym} 1100 80 0 0 {name=l23 lab=vcp_stack}
C {lab_pin.sym} 1100 -80 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1160 0 0 1 {name=l25 lab=vdd}
T {vcp reference} 1000 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 1100 240 0 0 {name=x7 W="tcleval([csa_value vcp_diode W])" L="tcleval([csa_value vcp_diode L])" nf="tcleval([csa_value vcp_diode fingers])" mult="tcleval([csa_value vcp_diode mult])"}
C {lab_pin.sym} 1040 240 0 0 {name=l26 lab=vcp_reference}
C {lab_pin.sym} 1100 320 0 0 {name=l27 lab=vcp_reference}
C {lab_pin.sym} 1100 160 0 0 {name=l28 lab=vcp_stack}
C {lab_pin.sym} 1160 240 0 1 {name=l29 lab=vdd}
C {transistor_p.sym} 1100 480 0 0 {name=x8 W="tcleval([csa_value level_shift W])" L="tcleval([csa_value level_shift L])" nf="tcleval([csa_value level_shift fingers])" mult="tcleval([csa_value level_shift mult])"}
C {lab_pin.sym} 1040 480 0 0 {name=l30 lab=shift}
C {lab_pin.sym} 1100 560 0 0 {name=l31 lab=shift}
C {lab_pin.sym} 1100 400 0 0 {name=l32 lab=vcp_reference}
C {lab_pin.sym} 1160 480 0 1 {name=l33 lab=vcp_reference}
C {transistor_p.sym} 1400 0 0 0 {name=x9 W="tcleval([csa_value follower_top W])" L="tcleval([csa_value follower_top L])" nf="tcleval([csa_value follower_top fingers])" mult="tcleval([csa_value follower_top mult])"}
C {lab_pin.sym} 1340 0 0 0 {name=l34 lab=vcp_reference}
C {lab_pin.sym} 1400 80 0 0 {name=l35 lab=follower_stack}
C {lab_pin.sym} 1400 -80 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l37 lab=vdd}
T {vcp follower} 1300 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 1400 240 0 0 {name=x10 W="tcleval([csa_value follower_cascode W])" L="tcleval([csa_value follower_cascode L])" nf="tcleval([csa_value follower_cascode fingers])" mult="tcleval([csa_value follower_cascode mult])"}
C {lab_pin.sym} 1340 240 0 0 {name=l38 lab=vcp_reference}
C {lab_pin.sym} 1400 320 0 0 {name=l39 lab=vcp}
C {lab_pin.sym} 1400 160 0 0 {name=l40 lab=follower_stack}
C {lab_pin.sym} 1460 240 0 1 {name=l41 lab=vdd}
C {transistor_p.sym} 1400 480 0 0 {name=x11 W="tcleval([csa_value follower W])" L="tcleval([csa_value follower L])" nf="tcleval([csa_value follower fingers])" mult="tcleval([csa_value follower mult])"}
C {lab_pin.sym} 1340 480 0 0 {name=l42 lab=shift}
C {lab_pin.sym} 1400 560 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1400 400 0 0 {name=l44 lab=vcp}
C {lab_pin.sym} 1460 480 0 1 {name=l45 lab=vcp}
C {transistor_p.sym} 1700 0 0 0 {name=x12 W="tcleval([csa_value vcn_copy_top W])" L="tcleval([csa_value vcn_copy_top L])" nf="tcleval([csa_value vcn_copy_top fingers])" mult="tcleval([csa_value vcn_copy_top mult])"}
C {lab_pin.sym} 1640 0 0 0 {name=l46 lab=vcp_reference}
C {lab_pin.sym} 1700 80 0 0 {name=l47 lab=vcn_copy}
C {lab_pin.sym} 1700 -80 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1760 0 0 1 {name=l49 lab=vdd}
T {vcn stack} 1600 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 1700 240 0 0 {name=x13 W="tcleval([csa_value vcn_copy_diode W])" L="tcleval([csa_value vcn_copy_diode L])" nf="tcleval([csa_value vcn_copy_diode fingers])" mult="tcleval([csa_value vcn_copy_diode mult])"}
C {lab_pin.sym} 1640 240 0 0 {name=l50 lab=vcp_reference}
C {lab_pin.sym} 1700 320 0 0 {name=l51 lab=vcn}
C {lab_pin.sym} 1700 160 0 0 {name=l52 lab=vcn_copy}
C {lab_pin.sym} 1760 240 0 1 {name=l53 lab=vdd}
C {transistor_n.sym} 1700 520 0 0 {name=x14 W="tcleval([csa_value vcn_diode W])" L="tcleval([csa_value vcn_diode L])" nf="tcleval([csa_value vcn_diode fingers])" mult="tcleval([csa_value vcn_diode mult])"}
C {lab_pin.sym} 1640 520 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1700 440 0 0 {name=l55 lab=vcn}
C {lab_pin.sym} 1700 600 0 0 {name=l56 lab=vcn_stack}
C {lab_pin.sym} 1760 520 0 1 {name=l57 lab=vss}
C {transistor_n.sym} 1700 760 0 0 {name=x15 W="tcleval([csa_value vcn_bottom W])" L="tcleval([csa_value vcn_bottom L])" nf="tcleval([csa_value vcn_bottom fingers])" mult="tcleval([csa_value vcn_bottom mult])"}
C {lab_pin.sym} 1640 760 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1700 680 0 0 {name=l59 lab=vcn_stack}
C {lab_pin.sym} 1700 840 0 0 {name=l60 lab=vcn_tail}
C {lab_pin.sym} 1760 760 0 1 {name=l61 lab=vss}
C {transistor_n.sym} 1700 1000 0 0 {name=x16 W="tcleval([csa_value vcn_bottom W])" L="tcleval([csa_value vcn_bottom L])" nf="tcleval([csa_value vcn_bottom fingers])" mult="tcleval([csa_value vcn_bottom mult])"}
C {lab_pin.sym} 1640 1000 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1700 920 0 0 {name=l63 lab=vcn_tail}
C {lab_pin.sym} 1700 1080 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1760 1000 0 1 {name=l65 lab=vss}
C {transistor_p.sym} 2000 0 0 0 {name=x17 W="tcleval([csa_value replica_input W])" L="tcleval([csa_value replica_input L])" nf="tcleval([csa_value replica_input fingers])" mult="tcleval([csa_value replica_input mult])"}
C {lab_pin.sym} 1940 0 0 0 {name=l66 lab=replica}
C {lab_pin.sym} 2000 80 0 0 {name=l67 lab=replica}
C {lab_pin.sym} 2000 -80 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2060 0 0 1 {name=l69 lab=vdd}
T {replica for vfb} 1900 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 2000 240 0 0 {name=x18 W="tcleval([csa_value replica_feedback W])" L="tcleval([csa_value replica_feedback L])" nf="tcleval([csa_value replica_feedback fingers])" mult="tcleval([csa_value replica_feedback mult])"}
C {lab_pin.sym} 1940 240 0 0 {name=l70 lab=vfb}
C {lab_pin.sym} 2000 320 0 0 {name=l71 lab=vfb}
C {lab_pin.sym} 2000 160 0 0 {name=l72 lab=replica}
C {lab_pin.sym} 2060 240 0 1 {name=l73 lab=vdd}
C {transistor_p.sym} 2300 0 0 0 {name=x19 W="tcleval([csa_value vcn_bypass W])" L="tcleval([csa_value vcn_bypass L])" nf="tcleval([csa_value vcn_bypass fingers])" mult="tcleval([csa_value vcn_bypass mult])"}
C {lab_pin.sym} 2240 0 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 2300 80 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2300 -80 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2360 0 0 1 {name=l77 lab=vdd}
T {bypass capacitors} 2200 -160 0 0 0.3 0.3 {}
C {transistor_p.sym} 2300 240 0 0 {name=x20 W="tcleval([csa_value reference_bypass W])" L="tcleval([csa_value reference_bypass L])" nf="tcleval([csa_value reference_bypass fingers])" mult="tcleval([csa_value reference_bypass mult])"}
C {lab_pin.sym} 2240 240 0 0 {name=l78 lab=vcp_reference}
C {lab_pin.sym} 2300 320 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2300 160 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 2360 240 0 1 {name=l81 lab=vdd}
C {transistor_p.sym} 2300 480 0 0 {name=x21 W="tcleval([csa_value reference_bypass W])" L="tcleval([csa_value reference_bypass L])" nf="tcleval([csa_value reference_bypass fingers])" mult="tcleval([csa_value reference_bypass mult])"}
C {lab_pin.sym} 2240 480 0 0 {name=l82 lab=shift}
C {lab_pin.sym} 2300 560 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2300 400 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2360 480 0 1 {name=l85 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=in sim_pinnumber=4}
C {opin.sym} -400 40 0 0 {name=p5 lab=out sim_pinnumber=5}
