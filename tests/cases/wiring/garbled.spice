* Extraction with a capacitor of no value
.subckt csa vdd vss ibias in out
C0 in out 1.5q
.ends
