# Sizes with M3's length left out

namespace eval csa {
    variable unit_current 0.1
    variable reference_units 5
    variable m1 {W 4 L 0.5 fingers 10 mult 1}
    variable m2 {W 4 L 1.5 fingers 10 mult 1}
    variable m3 {W 4 fingers 3 mult 1}
    variable m4 {W 2 L 8 fingers 1 units 100}
    variable cf {W 2.38 L 2.38 fingers 2 mult 1}
}
