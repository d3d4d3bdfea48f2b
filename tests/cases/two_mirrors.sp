* Two NMOS mirror cells on one reference
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/tc_mirror_n.spice
vdd vdd 0 3.3
iref vdd ref dc 0.5u
vout1 out1 0 1.5
vout2 out2 0 1.5
vspare spare 0 1.5
x1 ref out1 spare spare 0 mirror3_n W=2 L=2 nf=2 units0=1 units1=4 units2=1 units3=1
x2 ref out2 spare spare 0 mirror3_n W=2 L=2 nf=2 units0=1 units1=4 units2=1 units3=1
.control
set num_threads=1
op
echo "iout1 = $&i(vout1)"
echo "iout2 = $&i(vout2)"
.endc
.end
