* Shaper input with an instance of a cell that no file defines
xmissing out 0 nowhere_cell
