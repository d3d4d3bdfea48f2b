* Shaper input with a resistor that lacks a node
rbroken out
