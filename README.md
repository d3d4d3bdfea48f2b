# grove-cells

grove-cells is a library of layout primitives for the SKY130 thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 at a 3.3 V supply. A charge-sensitive amplifier (CSA) built only from these primitives proves the library. Magic Tcl generators draw every layout from source, xschem netlists every schematic, and the `signoff` command judges the result against the specification in signoff/csa.limits.toml.

This release holds two primitives, the guard ring and the current mirror, and their four test cells. The parts still to come are listed in signoff/pending.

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

A mirror's mult is a list with one unit count for each output, so all outputs share one reference diode. Ports are `ref`, `out` (or `out1`, `out2` and so on), and the rail `vss` or `vdd`. Units begin and end on the shared source, so fingers must be even. Where two devices have odd unit counts, the order splits every unit in two, and fingers must then be a multiple of 4.

Inside a primitive you find li and met1. The source rail is a horizontal met1 line at the bottom (NMOS) or top (PMOS), and the gate and drain buses are met1 lines on the other side, each labelled at its left end. Between primitives, route met2 vertically and met3 horizontally.

lib/tech.tcl holds the rules and drawing helpers that the generators share, among them `grove::fet_row`, which draws a row of fingers on one diffusion.

## Test cells

| Cell | Content | Ports |
|---|---|---|
| tc_ring_p | NMOS, 2 fingers of 2/1 um, in a p-tap ring | d g s vss |
| tc_ring_n | PMOS, 2 fingers of 2/1 um, in an n-tap ring, inside a p-tap ring | d g s vdd vss |
| tc_mirror_n | NMOS mirror 1 to 4, units of 2 fingers of 2/2 um, in a p-tap ring | ref out vss |
| tc_mirror_p | PMOS mirror 1 to 2 and 1, units of 4 fingers of 2/2 um, in an n-tap ring inside a p-tap ring | ref out1 out2 vdd vss |

Each cell is drawn by cells/CELL.tcl and has a schematic xschem/CELL.sch. Ports are labelled on met2 at the cell edge, and the substrate tie `vss` on the outer ring's met1. The committed LEF views in lef/ must equal the ones that `make` writes into build/lef/.

## Tests

`make test` runs tests/run.tcl, which runs every tests/*.test file, those named *_magic.test inside Magic. Files named *_extracted.test read the netlists that signoff extracted into build/signoff/csa/netlists/, so `make check` runs them after the sign-off with `make test-extracted`, whose last line counts both stages. Each stage prints each failure and ends with a line of the form `N passed, N failed`. A case listed in tests/misses still counts as failed but does not fail the run.
