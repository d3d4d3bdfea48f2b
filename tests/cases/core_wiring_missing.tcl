# Wiring with M4's drain left out

namespace eval csa_wiring {
    variable in_out 8
    variable in 30
    variable out 45
}
