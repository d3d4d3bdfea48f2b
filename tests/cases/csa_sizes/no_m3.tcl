# CSA sizes without M3

namespace eval csa {
    # Mirror unit current in uA and reference units
    variable unit_current 0.1
    variable reference_units 5

    # Input device and its cascode, one stacked pair
    variable m1 {W 4 L 0.5 fingers 10 mult 1}
    variable m2 {W 4 L 4 fingers 10 mult 1}

    # Load cascode and load mirror output
    variable m4 {W 4 L 8 fingers 1 units 100}

    # Feedback capacitor units
    variable cf {W 2.355 L 2.355 fingers 2 mult 1}

    # Bias mirror outputs, in units on the reference
    variable cascode_units 4
    variable replica_units 2

    # Cascode bias stacks, a triode device and a one-finger copy of the cascode
    variable vcp_top {W 0.42 L 8 fingers 1 mult 1}
    variable vcp_diode {W 4 L 4 fingers 1 mult 1}
    variable vcn_diode {W 4 L 2 fingers 1 mult 1}
    variable vcn_bottom {W 0.42 L 8 fingers 1 mult 1}

    # Feedback device and its replica
    variable mf {W 0.42 L 4 fingers 1 mult 1}
    variable replica_input {W 4 L 0.5 fingers 10 mult 1}
    variable replica_feedback {W 0.42 L 4 fingers 1 mult 100}
}
