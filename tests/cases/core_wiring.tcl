# Wiring of round figures

namespace eval csa_wiring {
    variable in_out 8
    variable in 30
    variable out 45
    variable load_source 260
}
