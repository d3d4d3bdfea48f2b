# Wiring with a unit on the wiring of in

namespace eval csa_wiring {
    variable in_out 8
    variable in 30fF
    variable out 45
    variable load_source 260
}
