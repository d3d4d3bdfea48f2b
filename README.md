# grove-cells

grove-cells is a library of layout primitives for the SKY130 thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 at a 3.3 V supply. A charge-sensitive amplifier (CSA) built only from these primitives proves the library. Magic Tcl generators draw every layout from source, xschem netlists every schematic, and the `signoff` command judges the result against the specification in signoff/csa.limits.toml.

This release holds five primitives, the guard ring, the current mirror, the differential pair, the cascode pair and the single transistor, and their seven test cells. The parts still to come are listed in signoff/pending.

## Set-up

You need these tools on PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off (`signoff help`) |
| Magic | draws layouts from lib/ and cells/, writes GDS and LEF |
| xschem | netlists the schematics in xschem/ |
| ngspice | simulates benches |
| netgen | layout against schematic, run by signoff |
| openvaf | compiles the Verilog-A model, once it is written |
| tclsh with tcllib | tcltest for the unit tests, json and csv for reports |

The kit must be under `$PDK_ROOT` (default /opt/pdk) as `$PDK` (default sky130A). xschem in batch needs `$HOME/.xschem` to exist, and the Makefile makes it.

You need two commands.

    make          # draws every layout, writes every netlist and LEF into build/
    make check    # runs the unit tests, then signoff run signoff/csa.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. .ci/run installs what is missing, runs `make check`, prints signoff/pending and ends with the test runner's count.

## Primitives

Each generator is a Tcl proc that draws a new Magic cell named after its parameters and returns the name. Sizes are in micrometres on the 5 nm grid. A generator refuses a W or L below the kit's minimum, a size off the grid, zero or negative fingers or mult, a word where a number belongs and an unknown polarity, and names the parameter in its error.

| Primitive | Call | Result |
|---|---|---|
| Guard ring | `grove::guardring type W L fingers mult` | a closed tap loop around a W by L opening, fingers contact rows across, mult concentric rings joined on met1; type p ties to vss, type n ties to vdd and fills its n-well |
| Current mirror | `grove::mirror polarity W L fingers mult` | a reference unit and outputs of mult units in one common-centroid row, each unit fingers fingers of W by L, with a dummy at each end tied to the source rail |
| Differential pair | `grove::diffpair polarity W L fingers mult` | devices A and B of mult units each, or of {multA multB} units, in A B B A order on a shared source, with a dummy at each end tied to the source |
| Cascode pair | `grove::cascode polarity W L fingers mult ?Lc?` | a lower device of length L and an upper device of length Lc (L unless given), fingers times mult fingers each, stacked on one diffusion, with a dummy at each end tied to the source |
| Transistor | `grove::transistor polarity W L fingers mult` | one device of fingers times mult fingers, any count, with a shorted dummy at each end on its own diffusion, tied to the body rail |

A mirror's mult is a list with one unit count for each output, so all outputs share one reference diode. Units begin and end on the shared source, so fingers must be even. Where two devices have odd unit counts, the order splits every unit in two, and fingers must then be a multiple of 4.

Each primitive has these ports.

| Primitive | Ports | Rail |
|---|---|---|
| Current mirror | ref, out or out1, out2 and so on, vss or vdd | vss or vdd |
| Differential pair | ga, gb, da, db, s | s |
| Cascode pair | s, g, m, gc, d | s, the lower device's source |
| Transistor | g, d, s, b | b, the body |

A differential pair with equal unit counts repeats A B B A, in half units where the count is odd. Unequal counts take the mirror's common-centroid order. Every unit or half unit begins and ends on the source, so each device has as many fingers with the source on its left as on its right, and fingers must be even, or a multiple of 4 where half units are needed. `grove::pair_order {multA multB}` gives the order.

A cascode row runs source, lower gate, middle strip, upper gate, drain, upper gate, middle strip, lower gate, source, and so on. The middle strips meet on the bus m. The total of fingers times mult must be even, so the row ends on the source at both sides.

A transistor's end dummies stand on their own short diffusions with the gate and both sides on b, so LVS drops them whatever the finger count. A dummy that shared the device's end strip would be a device from s, or from d for an odd count, to b, which LVS keeps. The body of every device is the well or substrate, which the guard ring around the primitive ties. In a test cell, `grove::tie_rail` joins the b rail to that ring.

Each primitive and polarity has a symbol and a parameterised schematic in xschem/, such as diffpair_n, cascode_p and transistor_n, with the parameters W, L, nf and mult, and Lc for the cascode. The pair and cascode symbols add a body pin b that the layout lacks, and you join it to the net of the ring around the primitive. The pair's symbol takes one mult for both devices.

Inside a primitive you find li and met1. The source rail is a horizontal met1 line at the bottom (NMOS) or top (PMOS), and the gate and drain buses are met1 lines on the other side, each labelled at its left end. Between primitives, route met2 vertically and met3 horizontally.

lib/tech.tcl holds the rules and drawing helpers that the generators share, among them `grove::fet_row`, which draws every row. You give it the nets of the strips and gates, diffusion by diffusion, and each gate its own length. A strip or gate on the rail net goes down to the rail, and any other goes up to its net's bus through a contact on each gate finger.

## Test cells

| Cell | Content | Ports |
|---|---|---|
| tc_ring_p | NMOS, 2 fingers of 2/1 um, in a p-tap ring | d g s vss |
| tc_ring_n | PMOS, 2 fingers of 2/1 um, in an n-tap ring, inside a p-tap ring | d g s vdd vss |
| tc_mirror_n | NMOS mirror 1 to 4, units of 2 fingers of 2/2 um, in a p-tap ring | ref out vss |
| tc_mirror_p | PMOS mirror 1 to 2 and 1, units of 4 fingers of 2/2 um, in an n-tap ring inside a p-tap ring | ref out1 out2 vdd vss |
| tc_diffpair | NMOS pair, 2 units each of 2 fingers of 2/1 um, in a p-tap ring | ga gb da db s vss |
| tc_cascode | PMOS cascode, 2 units of 4 fingers of 5 um, L 0.5 um and Lc 1.5 um, source tied to an n-tap ring inside a p-tap ring | g m gc d vdd vss |
| tc_transistor | PMOS, one finger of 0.42/4 um, body tied to an n-tap ring inside a p-tap ring | g d s vdd vss |

Each cell is drawn by cells/CELL.tcl and has a schematic xschem/CELL.sch. Ports are labelled on met2 at the cell edge, and the substrate tie `vss` on the outer ring's met1. The committed LEF views in lef/ must equal the ones that `make` writes into build/lef/.

## Tests

`make test` runs tests/run.tcl, which runs every tests/*.test file, those named *_magic.test inside Magic. Files named *_extracted.test read the netlists that signoff extracted into build/signoff/csa/netlists/, so `make check` runs them after the sign-off with `make test-extracted`, whose last line counts both stages. Each stage prints each failure and ends with a line of the form `N passed, N failed`. A case listed in tests/misses still counts as failed but does not fail the run.
