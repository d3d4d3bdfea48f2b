# Kit terms of the MIM capacitor

# Read the nominal value of one kit parameter
proc kit_parameter {text name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" $text -> body]} {
        error "mim: the kit gives no parameter $name"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^\\s*($number)\\s*(?:\\+\\s*corner_factor\\s*\\*\\s*$number)?\\s*\$" $body -> value]} {
        error "mim: the kit's $name reads '$body', not a number"
    }
    return $value
}

# Check that the kit's model is C = ca (W + dw)(L + dw)
proc kit_model_form {text} {
    if {![regexp -indices {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s} $text found]} {
        error "mim: the kit has no cap_mim_m3_1 model"
    }
    set end [string first ".ends" $text [lindex $found 1]]
    if {$end < 0} {
        error "mim: the kit's cap_mim_m3_1 model has no end"
    }
    regsub -all {\s+} [string range $text [lindex $found 1] $end] "" flat
    set pieces [list "wc=\{w+sw_cap_mim_dw*1e6\}" "lc=\{l+sw_cap_mim_dw*1e6\}" \
        "carea=\{sw_cap_mim_ca*wc*lc*" "c1c0c1c=\{carea\}"]
    foreach piece $pieces {
        if {[string first $piece $flat] < 0} {
            error "mim: the cap_mim_m3_1 model lacks '$piece', so C = ca (W + dw)(L + dw) may not hold"
        }
    }
    return 1
}

# Split a hand calculation into its area and perimeter parts, in fF
proc hand_capacitance {ca dw W L units} {
    set dw_um [expr {$dw * 1e6}]
    set scale [expr {$units * $ca * 1e15}]
    return [dict create \
        area [expr {$scale * $W * $L}] \
        perimeter [expr {$scale * ($dw_um * ($W + $L) + $dw_um * $dw_um)}] \
        total [expr {$scale * ($W + $dw_um) * ($L + $dw_um)}]]
}

# Read the kit's area term and edge growth at one capacitor corner
proc kit_terms {models corner} {
    set texts {}
    foreach name [list parameters_cap_$corner.spice models_capacitors.spice] {
        set path [file join $models $name]
        if {![file readable $path]} {
            error "mim: cannot read the kit's $name at $path"
        }
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts parameters capacitors
    kit_model_form $capacitors
    return [list [kit_parameter $parameters sw_cap_mim_ca] [kit_parameter $parameters sw_cap_mim_dw]]
}
