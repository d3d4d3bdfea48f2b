# CSA margins check

source [file join [file dirname [info script]] setup.tcl]
source [file join $root checks margins.tcl]
puts "margins: checking the margins check's readers, roles and picks"

set cases [file join $root tests cases margins]
set netlist [file join $root build netlist csa.spice]

# Build one table row
proc row {corner device region margin} {
    return [dict create corner $corner device $device region $region margin_v $margin]
}

# Corners of the specification
test corners-specification {the specification gives 14 corners with their passives} -body {
    set corners [margins::corners [file join $root signoff csa.limits.toml]]
    puts "margins: corners [join [dict keys $corners] {, }]"
    list [dict size $corners] [dict get $corners tt passives] [dict get $corners ss_cold passives] \
        [dict get $corners ff_hot_3v6 passives] [dict get $corners ff_hot_3v6 vdd] [dict get $corners tt_cold temp]
} -result {14 typ high low 3.6 -20}
test corners-mixed-passives {a corner with cap low and res high fails} -body {
    refused {margins::corners [file join $cases limits_mixed_passives.toml]} \
        "margins: corner ss_cold in * gives cap 'low' and res 'high', give both low or both high or neither"
} -result refused
test corners-garbled-vdd {a unit on a corner's vdd fails} -body {
    refused {margins::corners [file join $cases limits_garbled_vdd.toml]} "margins: vdd of corner tt in * '3.3V' is not a number"
} -result refused
test corners-no-temp {a corner without temp fails} -body {
    refused {margins::corners [file join $cases limits_no_temp.toml]} "margins: a corner in * has no temp"
} -result refused
test corners-none {a specification without corners fails} -body {
    refused {margins::corners [file join $cases limits_no_corner.toml]} "margins: * has no corner"
} -result refused
test corners-unknown-key {a corner with an unknown key fails} -body {
    refused {margins::corners [file join $cases limits_unknown_key.toml]} "margins: a corner in * has the unknown key mismatch"
} -result refused
test corners-missing {a missing specification fails} -body {
    refused {margins::corners [file join $cases none.toml]} "margins: cannot read the specification at *"
} -result refused

# Simulator options
test options-signoff {the sign-off gives its simulator options} -body {
    margins::options [file join $root signoff csa.toml]
} -result {reltol=1e-5 abstol=1e-16 gmin=1e-15 rshunt=1e14}
test options-missing {a sign-off without options fails} -body {
    refused {margins::options [file join $cases signoff_no_options.toml]} "margins: * has no options line under \\\[spice\\\]"
} -result refused

# Roles of the devices
test roles-netlist {the built netlist gives all 24 MOSFETs their roles} -body {
    set names [margins::roles $netlist]
    list [dict size $names] [dict get $names m1] [dict get $names replica_sink]
} -result {24 m.xdut.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.x3.xm3.msky130_fd_pr__nfet_g5v0d10v5}
test roles-missing {a missing netlist fails} -body {
    refused {margins::roles [file join $cases none.spice]} "margins: no CSA netlist at *"
} -result refused
test roles-gate-moved {M3's gate moved to vcp fails} -body {
    refused {margins::roles [file join $cases csa_gate_moved.spice]} \
        "margins: m3 (x2 xm1) in * has drain, gate, source and body on 'out vcp load_source vss', not 'out vcn load_source vss'"
} -result refused
test roles-extra-device {a MOSFET without a role fails} -body {
    refused {margins::roles [file join $cases csa_extra_device.spice]} "margins: xm1 of x22 (transistor_n) in * is a MOSFET without a role"
} -result refused
test roles-wrong-primitive {Mf drawn as an NMOS fails} -body {
    refused {margins::roles [file join $cases csa_wrong_primitive.spice]} "margins: x5 in * is a transistor_n, but mf needs a transistor_p"
} -result refused
test roles-no-sink {a mirror without the replica sink fails} -body {
    refused {margins::roles [file join $cases csa_no_sink.spice]} "margins: mirror3_n in * has no device xm3 for replica_sink"
} -result refused

# Figures that ngspice printed
test values-good {a figure is read} -body {
    margins::values [file join $cases op_good.txt] {m1_vds m1_vdsat}
} -result {m1_vds 3.443000e-01 m1_vdsat 8.270000e-02}
test values-garbled {a figure of nan fails} -body {
    refused {margins::values [file join $cases op_garbled.txt] {m1_vds m1_vdsat}} "margins: m1_vdsat in * 'nan' is not a number"
} -result refused
test values-short {a figure left out fails} -body {
    refused {margins::values [file join $cases op_short.txt] {m1_vds m1_vdsat}} "margins: * gives no m1_vdsat"
} -result refused
test values-missing {a run without output fails} -body {
    refused {margins::values [file join $cases none.txt] {m1_vds}} "margins: cannot read the ngspice output at *"
} -result refused
test log-clean {a clean log passes} -body {
    file tail [margins::check_log [file join $root tests cases core ngspice_clean.txt]]
} -result ngspice_clean.txt
test log-error {a log with an error fails} -body {
    refused {margins::check_log [file join $root tests cases core ngspice_error.txt]} "margins: ngspice reported 'Error: no such vector v(out)' in *"
} -result refused
test log-aborted {a log of an aborted run fails} -body {
    refused {margins::check_log [file join $root tests cases core ngspice_aborted.txt]} "margins: ngspice reported *Timestep too small*"
} -result refused

# A failed run
test run-failed {a run that asks for a device the netlist lacks fails} -body {
    set corner [dict get [margins::corners [file join $root signoff csa.limits.toml]] tt]
    set names [dict replace [margins::roles $netlist] m1 m.xdut.x1.xm9.msky130_fd_pr__pfet_g5v0d10v5]
    set folder [file join [configure -tmpdir] margins_failed]
    refused {margins::run $corner "reltol=1e-4" $netlist $names $folder} "margins: ngspice reported 'Error: no such device * more in *"
} -cleanup {
    file delete -force $folder
} -result refused

# The script with a missing netlist
test script-missing-netlist {the script stops on a missing netlist and leaves no table} -setup {
    set folder [file join [configure -tmpdir] margins_script]
    file mkdir $folder
    set channel [open [file join $folder margins.csv] w]
    puts $channel "corner,device"
    close $channel
} -body {
    set status [catch {exec tclsh [file join $root checks margins.tcl] [file join $root signoff csa.limits.toml] \
        [file join $root signoff csa.toml] [file join $cases none.spice] $folder 2>@1} output]
    list $status [string match "margins: no CSA netlist at *none.spice, run make *" [lindex [split $output \n] 0]] \
        [file exists [file join $folder margins.csv]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

# Least and greatest picks in both orders
test least-second-lower {the lower margin wins when it comes second} -body {
    margins::extreme [list [row tt m1 saturation 0.30] [row ss_cold m1 saturation 0.20] [row tt m2 saturation 0.10]] m1 least
} -result {ss_cold 0.20}
test least-first-lower {the lower margin wins when it comes first} -body {
    margins::extreme [list [row ss_cold m1 saturation 0.20] [row tt m1 saturation 0.30] [row tt m2 saturation 0.10]] m1 least
} -result {ss_cold 0.20}
test least-equal {the first of two equal margins wins} -body {
    margins::extreme [list [row tt m1 saturation 0.20] [row ss_cold m1 saturation 0.20]] m1 least
} -result {tt 0.20}
test greatest-second-higher {the higher margin wins when it comes second} -body {
    margins::extreme [list [row tt vcn_bottom triode -0.05] [row fs_cold vcn_bottom triode -0.03]] vcn_bottom greatest
} -result {fs_cold -0.03}
test greatest-first-higher {the higher margin wins when it comes first} -body {
    margins::extreme [list [row fs_cold vcn_bottom triode -0.03] [row tt vcn_bottom triode -0.05]] vcn_bottom greatest
} -result {fs_cold -0.03}
test extreme-no-device {a device without rows fails} -body {
    refused {margins::extreme [list [row tt m1 saturation 0.2]] m9 least} "margins: no row of m9"
} -result refused
test extreme-unknown-pick {an unknown pick fails} -body {
    refused {margins::extreme [list [row tt m1 saturation 0.2]] m1 most} "margins: unknown pick 'most', give least or greatest"
} -result refused

# Saturation hold just past zero
test unsaturated-above {a margin of 1 mV passes} -body {
    margins::unsaturated [list [row tt m1 saturation 0.001]]
} -result {}
test unsaturated-below {a margin of -1 mV fails} -body {
    margins::unsaturated [list [row tt m1 saturation -0.001]]
} -result {{m1 at tt (-0.001 V)}}
test unsaturated-zero {a margin of zero fails} -body {
    margins::unsaturated [list [row tt m1 saturation 0.0]]
} -result {{m1 at tt (0.0 V)}}
test unsaturated-triode {a triode device below zero is not held} -body {
    margins::unsaturated [list [row tt vcn_bottom triode -0.05] [row tt mf zero_vds -0.04]]
} -result {}

cleanupTests
