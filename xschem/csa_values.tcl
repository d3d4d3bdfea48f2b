# CSA design values for the schematic

namespace eval csa_values {
    variable devices {m1 m2 m3 cf mf vcp_top vcp_diode level_shift follower_top follower_cascode follower vcn_copy_top vcn_copy_diode vcn_diode vcn_bottom vcn_bypass reference_bypass replica_input replica_feedback}
    variable keys {W L fingers mult}
    variable counts {reference_units cascode_units replica_units}
}

# Refuse anything but a positive number
proc csa_values::positive {path name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        error "sizes: $path gives $name as '$value', not a positive number"
    }
}

# Refuse anything but a positive whole number
proc csa_values::whole {path name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "sizes: $path gives $name as '$value', not a positive whole number"
    }
}

# Load the sizes file and check every value the schematic reads
proc csa_values::load {path} {
    variable devices
    variable keys
    variable counts
    if {![file readable $path]} {
        error "sizes: no sizes file at $path"
    }
    catch {namespace delete ::csa}
    namespace eval ::csa {}
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "sizes: $path does not load: $message"
    }

    # Check the devices
    foreach device $devices {
        if {![info exists ::csa::$device]} {
            error "sizes: $path defines no csa::$device"
        }
        set size [set ::csa::$device]
        if {[catch {dict size $size}]} {
            error "sizes: $path gives csa::$device as '$size', not a list of keys and values"
        }
        foreach key $keys {
            if {![dict exists $size $key]} {
                error "sizes: $path gives csa::$device no $key"
            }
            positive $path "$key of $device" [dict get $size $key]
        }
        whole $path "fingers of $device" [dict get $size fingers]
        whole $path "mult of $device" [dict get $size mult]
    }

    # Check the mirror
    if {![info exists ::csa::m4] || [catch {dict size $::csa::m4}]} {
        error "sizes: $path defines no csa::m4 as a list of keys and values"
    }
    foreach key {W L fingers units} {
        if {![dict exists $::csa::m4 $key]} {
            error "sizes: $path gives csa::m4 no $key"
        }
        positive $path "$key of m4" [dict get $::csa::m4 $key]
    }
    whole $path "units of m4" [dict get $::csa::m4 units]
    foreach name $counts {
        if {![info exists ::csa::$name]} {
            error "sizes: $path defines no csa::$name"
        }
        whole $path $name [set ::csa::$name]
    }
    return $path
}

# Give one value of one device
proc csa_value {device key} {
    return [dict get [set ::csa::$device] $key]
}

# Give the mirror's unit counts, the reference first
proc csa_units {} {
    return [list $::csa::reference_units [dict get $::csa::m4 units] $::csa::cascode_units $::csa::replica_units]
}

# Check a sizes file from the shell
if {[info exists argv0] && [file tail $argv0] eq "csa_values.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: tclsh xschem/csa_values.tcl SIZES.tcl"
        exit 2
    }
    if {[catch {csa_values::load [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
    puts "sizes: [lindex $argv 0] gives every value of the CSA schematic"
}
