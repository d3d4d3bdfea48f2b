* MIM array capacitance, top plate driven, bottom current read
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include NETLIST
vtop top 0 dc 0 ac 1
vbottom bottom 0 dc 0
vvss vss 0 dc 0
x1 top bottom vss tc_mimarray
.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = imag(i(vbottom)) / (2 * pi * 1e6)
echo "cap = $&cap"
.endc
.end
