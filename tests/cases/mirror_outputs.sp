* PMOS mirror with two outputs on a reference of two units
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/tc_mirror_p.spice
vdd vdd 0 3.3
iref ref 0 dc 0.5u
vout1 out1 0 1.5
vout2 out2 0 1.5
x1 ref out1 out2 vdd 0 tc_mirror_p
.control
set num_threads=1
op
echo "iout1 = $&i(vout1)"
echo "iout2 = $&i(vout2)"
.endc
.end
