* NMOS mirror of the load mirror's pattern, 5 reference units and outputs of 20, 4 and 2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/tc_mirror_n.spice
vdd vdd 0 3.3
iref vdd ref dc 0.5u
vout1 out1 0 1.5
vout2 out2 0 1.5
vout3 out3 0 1.5
x1 ref out1 out2 out3 0 tc_mirror_n
.control
set num_threads=1
op
echo "iout1 = $&i(vout1)"
echo "iout2 = $&i(vout2)"
echo "iout3 = $&i(vout3)"
echo "vref = $&v(ref)"
.endc
.end
