# grove-cells

grove-cells is a library of layout primitives for the SKY130 thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 at a 3.3 V supply. A charge-sensitive amplifier (CSA) built only from these primitives proves the library. Magic Tcl generators draw every layout from source, xschem netlists every schematic, and the `signoff` command judges the result against the specification in signoff/csa.limits.toml.

This release holds seven primitives, the guard ring, the current mirror, the differential pair, the cascode pair, the single transistor, the gate capacitor and the MIM capacitor array, and their ten test cells. It also holds the gm/ID tables of both devices, the sizing of the CSA, and the CSA with its bias network, drawn from the primitives and checked on its extraction at the 14 corners, two crossings and 30 mismatch samples for supply current, feedback resistance, start-up, saturation margins, the charge step, the loop gain and the noise. The parts still to come are listed in signoff/pending.

## Set-up

You need these tools on PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off (`signoff help`) |
| Magic | draws layouts from lib/ and cells/, writes GDS and LEF |
| xschem | netlists the schematics in xschem/ |
| ngspice | simulates benches |
| gnuplot with pngcairo | plots the gm/ID tables, the charge step and the loop gain (Debian package gnuplot-nox) |
| unshare | runs the transient noise check's ngspice in a process namespace of its own, which fixes the seed of trnoise (Debian package util-linux) |
| netgen | layout against schematic, run by signoff |
| openvaf | compiles the Verilog-A model, once it is written |
| tclsh with tcllib | tcltest for the unit tests, json and csv for reports |
| KLayout's Python module | draws the CSA's floorplan picture with `make doc/csa/floorplan.png`, given as PYTHON_EXE |

The kit must be under `$PDK_ROOT` (default /opt/pdk) as `$PDK` (default sky130A). xschem in batch needs `$HOME/.xschem` to exist, and the Makefile makes it.

You need two commands.

    make          # draws every layout, writes every netlist, LEF and gm/ID table into build/, sizes the CSA, checks its core and tabulates its margins
    make check    # runs the unit tests, the transient noise check and the layout check, then signoff run signoff/csa.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. .ci/run installs what is missing, runs `make check`, prints signoff/pending and ends with the test runner's count.

## Primitives

Each generator is a Tcl proc that draws a new Magic cell named after its parameters and returns the name. Sizes are in micrometres on the 5 nm grid. A generator refuses a W or L below the kit's minimum, a size off the grid, zero or negative fingers, mult, units or rows, a word where a number belongs and an unknown polarity, and names the parameter in its error.

| Primitive | Call | Result |
|---|---|---|
| Guard ring | `grove::guardring type W L fingers mult ?net?` | a closed tap loop around a W by L opening, fingers contact rows across, mult concentric rings joined on met1; type p ties to vss, type n fills its n-well and ties it to net, vdd unless given |
| Current mirror | `grove::mirror polarity W L fingers units ?rows? ?buses?` | a reference and its outputs, units giving the reference's unit count first and then each output's, common-centroid over rows rows (1 unless given), each unit fingers fingers of W by L, with a dummy at each end of every row tied to the source rail |
| Differential pair | `grove::diffpair polarity W L fingers mult` | devices A and B of mult units each, or of {multA multB} units, in A B B A order on a shared source, with a dummy at each end tied to the source |
| Cascode pair | `grove::cascode polarity W L fingers mult ?Lc?` | a lower device of length L and an upper device of length Lc (L unless given), fingers times mult fingers each, stacked on one diffusion, with a dummy at each end tied to the source |
| Transistor | `grove::transistor polarity W L fingers mult ?buses?` | one device of fingers times mult fingers, any count, with a shorted dummy at each end on its own diffusion, tied to the body rail |
| Gate capacitor | `grove::gatecap polarity W L fingers mult ?rows?` | fingers times mult gates of W by L, split evenly over rows rows (1 unless given), every gate on g and every strip and the body on b, with a tap under every rail and no dummies |
| MIM array | `grove::mimarray W L fingers mult` | fingers columns by mult rows of cap_mim_m3_1 units with W by L um plates, inside a ring of dummy units, bottom plates on met3 and top plates on met4 |

Each primitive has these ports.

| Primitive | Ports | Rail |
|---|---|---|
| Current mirror | ref, out or out1, out2 and so on, vss or vdd | vss or vdd |
| Differential pair | ga, gb, da, db, s | s |
| Cascode pair | s, g, m, gc, d | s, the lower device's source |
| Transistor | g, d, s, b | b, the body |
| Gate capacitor | g, b | b, which is also the body |
| MIM array | top on met4, bottom on met3 | none |

An n-tap ring stands on vdd unless you give it another net. `grove::guardring n 4 4 1 1 sb` labels the ring sb and names the cell ring_n_sb_W4_L4_F1_M1, while a ring on its default net keeps its old name. A p-tap ring ties the common substrate, so it refuses any net but vss. A net name holds letters, digits and underscores and begins with a letter, because it also goes into the cell name. `grove::ring_around` and `grove::ringed_cell` take a ring on its own net as a pair, so `{{n sb} p}` puts a PMOS in a well on sb inside a substrate ring, and `grove::ringed_cell` refuses rings whose outer one is not p, because the vss label goes on it. Two wells on different nets must stand 2.0 um apart (nwell.8), and `grove::well_ring_space` gives the 2.66 um between the outer edges of their rings. `grove::tie_bus` joins a bus to the ring, as `grove::tie_rail` joins the rail.

A transistor draws its buses g, s and d from the devices up, and a mirror ref and then its outputs, unless you give another order as buses, a list of the same bus names. Each bus neighbours only the ones before and after it, so an order such as {s g d} keeps two nets that must not couple apart. `grove::bus_order` refuses an unknown name, a name given twice, an order that leaves a bus out and one that is not a list. A mirror's risers follow its buses, and an order other than the default goes into the cell's name. doc/csa.md gives the order of each CSA device.

A gate capacitor draws no s or d bus and no end dummies. Each strip goes down to the rail b and each gate up to the bus g, and a tap under every rail ties the well or substrate to b, so the cell ties its own body. You give an NMOS capacitor's b vss, because it taps the substrate. The rows stack as the mirror's do, with met2 risers for b and g at the right end, and rows must divide fingers times mult. The outline of a PMOS capacitor covers its n-well, which reaches 0.375 um past an outer rail to enclose the tap, so that a p-tap ring alone keeps the 0.76 um of diff/tap.20. A capacitor has no matching to keep, and neither Magic's full rules nor the kit's KLayout deck checks poly density in a cell, so the rows end on their b strips. The symbols gatecap_n and gatecap_p have the pins g and b and one kit device with drain, source and body on b. Their junction terms equal the drawn strips when you draw mult rows of nf fingers. Another split changes them by whole strips, which does not move a simulation, because both sides of every junction are on b.

A differential pair with equal unit counts repeats A B B A, in half units where the count is odd. Unequal counts take the mirror's common-centroid order. Every unit or half unit begins and ends on the source, so each device has as many fingers with the source on its left as on its right, and fingers must be even, or a multiple of 4 where half units are needed. `grove::pair_order {multA multB}` gives the order.

A cascode row runs source, lower gate, middle strip, upper gate, drain, upper gate, middle strip, lower gate, source, and so on. The middle strips meet on the bus m. The total of fingers times mult must be even, so the row ends on the source at both sides.

A transistor's end dummies stand on their own short diffusions with the gate and both sides on b, so LVS drops them whatever the finger count. A dummy that shared the device's end strip would be a device from s, or from d for an odd count, to b, which LVS keeps. The body of every device is the well or substrate, which the guard ring around the primitive ties. In a test cell, `grove::tie_rail` joins the b rail to that ring.

Each primitive and polarity has a symbol and a parameterised schematic in xschem/, such as diffpair_n, cascode_p and transistor_n, with the parameters W, L, nf and mult, and Lc for the cascode. The mirror has one for each count of outputs from 1 to 6, mirror1_n to mirror6_p, described in the section Current mirror. W is the width of one finger, and the schematics give each device the junction areas and perimeters of the drawn strips for that finger width. The pair and cascode symbols add a body pin b that the layout lacks, and you join it to the net of the ring around the primitive. The pair's symbol takes one mult for both devices.

Inside a primitive you find li and met1, and met2 risers in a mirror of several rows. The source rail is a horizontal met1 line at the bottom (NMOS) or top (PMOS), and the gate and drain buses are met1 lines on the other side, each labelled at its left end. Between primitives, route met2 vertically and met3 horizontally.

lib/tech.tcl holds the rules and drawing helpers that the generators share, among them `grove::fet_row`, which draws every row. You give it the nets of the strips and gates, diffusion by diffusion, and each gate its own length. A strip or gate on the rail net goes down to the rail, and any other goes up to its net's bus through a contact on each gate finger. A placement can lift the row, turn it upside down, leave its pins unlabelled and tap the body under the rail. Only the mirror and the gate capacitor ask for the tap, because only their rails are also the body's net.

## Current mirror

A mirror's units is a list of unit counts, the reference's first and then one for each output, such as {5 100 2 1} for the CSA's load mirror. All outputs share the one reference diode, and every unit has the same W, L and fingers. The mirror refuses a list of one count, because a reference alone mirrors nothing, and more rows than units. The nets are ref, then out for a single output or out1, out2 and so on, and the rail vss (NMOS) or vdd (PMOS). The schematic symbols name a single output out1 where the layout names it out.

The units fill rows of equal length. Their order, read row by row, reads the same backwards, so the array is point-symmetric about its centre and every device with an even count has its centroid there. `grove::mirror_order units ?rows? ?halves?` gives the order, with d for a filler. A palindrome has one middle slot at most, so it centres one odd count, and only in an odd number of rows. Choose an odd number of rows for a list with one odd count. {5 100 4 2} in 3 rows, for example, centres every device. The CSA's {5 100 2 1} has two odd counts and one finger a unit, so in 3 rows its reference misses the centre by 0.1 slot and the replica sink by 0.5 slot. The parity also decides these cases.

| Case | Order |
|---|---|
| Two odd counts, or one odd count in an even number of rows, with fingers a multiple of 4 | every unit is split in two halves, each beginning and ending on the source |
| The same with other fingers | whole units, the middle slot to the reference where its count is odd and otherwise to the smallest odd count, the other odd counts in pairs of opposite slots nearest the centre, each missing it by a fraction of a slot (0.14 slot for {5 20 4 2} in 2 rows) |
| Units that do not fill the rows | fully shorted filler units in the first and last slots, with one more column where that lets every count be centred |

A unit of an even number of fingers begins and ends on the source, and the units of a row share their end strips on one diffusion. A unit of an odd number of fingers, such as the load mirror's one finger of 4/8 um, ends on its drain, so it cannot share that strip with the next unit. Each such unit therefore stands on its own diffusion, source, gate, drain. Units in the order's second half are drawn drain first, so the array stays point-symmetric and each device with an even count has as many units of each orientation. The end dummies stand on their own diffusions with the gate and both sides on the rail. LVS drops a dummy only when its drain, gate and source are all on one net. A dummy that shared a unit's drain strip would be a real device from that output to the rail, which no parameterised schematic can show.

Pairing the units of one device on a shared drain would save the breaks. It would still leave a lone unit of every odd count on a diffusion of its own, so the units of one device would stand in different surroundings. Separate diffusions give every unit the same surroundings at this cost.

| Cost | Value |
|---|---|
| Pitch of a unit of one 4/8 um finger | 8.88 um on its own diffusion, against 8.29 um a finger on a shared one |
| Load mirror {5 100 4 2} in 3 rows of 4/8 um units, 111 fingers | 350.2 by 24.5 um, against 336.1 by 24.5 um for {2 50 2 2} in units of two fingers, 112 fingers on shared diffusions |
| Row of eight one-finger 4/0.5 um units | 14.70 um long, against 9.39 um for four two-finger units |
| Drain junction of a unit | a whole 0.29 um strip, which the schematic's ad and pd for nf = 1 already give |
| Orientation | an odd count has one unit more drawn source first |

Rows stack upwards, and each row is turned upside down against the one below, so that two neighbouring rows share a rail or face each other with their buses. A tap row under every rail ties the body to the rail, so every diffusion is within its own row's height of a tap and the latch-up rules hold for any number of rows. In one run without these taps, the load mirror inside a plain ring met them in 3 rows but failed LU.2 in 5. All PMOS rows stand in one n-well. In a mirror of several rows, met2 risers at the right end, one for each net at a 0.6 um pitch, join every row's buses and rails. The pins stay at the left end of the first row on met1. The outline gives each row and, for each net, its riser as {x low high}, so that a cell can bring a net out along its riser, as the test cells do.

The schematics come in one symbol and schematic for each count of outputs from 1 to 6, mirror1_n.sym to mirror6_p.sch. Their pins are ref, out1 to outN and vss or vdd, and their parameters W, L, nf and units0 to unitsN, units0 being the reference's count. Each device is one kit device with W={W*nf}, nf={nf} and mult={unitsK}. `tclsh xschem/mirrors.tcl` writes them all, and tests/mirrors.test fails when a committed file differs from what the script writes, so change the script rather than the files.

## MIM array

The MIM array has the ports `top` on met4 and `bottom` on met3, and nothing else runs over it. A plate must be at least 1.0 um on each side, the width rule capm.1, which the generator reads from Magic's tech file of the kit.

| Part | Layout |
|---|---|
| Unit | a mimcap plate of W by L inside its own met3 bottom plate, 0.14 um larger on each side |
| Bottom plates | 1.2 um apart, joined on met3 across the gaps between rows and between columns, but not under a spine, and to a met3 rail at each side of the array |
| Top plates | a two-cut contact at the middle of one side edge, with a met4 riser to a spine |
| Spines | met4 lines in a 3.3 um gap between each pair of active columns, from the gap below the first active row up through the top dummy row, joined above it |
| Dummies | a ring one unit wide, each tying its top plate through a via3 to the met3 strap beside it |

Active columns face each other in pairs across their spine, so every active unit has the same neighbours and wiring, mirrored for the west one of a pair. An odd last column has a spine of its own. With 2.4 um plates the unit pitch is 3.88 um up the array and 3.88 um or 5.98 um across it, the larger across a spine. `top` leaves at the upper end of the middle spine and `bottom` at the foot of the left rail.

Each dummy has both plates on `bottom`, so the LVS drops it as a shorted device. `grove::mimarray_dummies fingers mult` gives the count that the ring draws, which is 2 (fingers + mult) + 4. The spines keep 1.5 um from the bottom plates to hold down the wiring between the plates.

## Test cells

| Cell | Content | Ports |
|---|---|---|
| tc_ring_p | NMOS, 2 fingers of 2/1 um, in a p-tap ring | d g s vss |
| tc_ring_n | PMOS, 2 fingers of 2/1 um, in an n-tap ring, inside a p-tap ring | d g s vdd vss |
| tc_mirror_n | NMOS mirror of units {5 20 4 2}, the load mirror's pattern in small, one 4/8 um finger a unit, in 3 rows with the load mirror's bus order {ref out2 out3 vss out1} and its vss shield bus, in a p-tap ring | ref out1 out2 out3 vss |
| tc_mirror_p | PMOS mirror of units {2 4 2}, units of 2 fingers of 2/2 um, in 2 rows, in an n-tap ring inside a p-tap ring | ref out1 out2 vdd vss |
| tc_diffpair | NMOS pair, 2 units each of 2 fingers of 2/1 um, in a p-tap ring | ga gb da db s vss |
| tc_cascode | PMOS cascode, 2 units of 4 fingers of 5 um, L 0.5 um and Lc 1.5 um, source tied to an n-tap ring inside a p-tap ring | g m gc d vdd vss |
| tc_transistor | PMOS, one finger of 0.42/4 um with the buses in Mf's order {s g d}, body tied to an n-tap ring inside a p-tap ring | g d s vdd vss |
| tc_mimarray | MIM array of 2 by 1 units of 2.4 by 2.4 um, in a p-tap ring | top bottom vss |
| tc_well | two PMOS of 4 fingers of 4/1 um, the level shift's size, side by side, a in an n-tap ring on vdd and b with its body and source on an n-tap ring on sb, the wells 2.0 um apart, both inside a p-tap ring | ga da sa gb db sb vdd vss |
| tc_gatecap | PMOS gate capacitor of 8 fingers of 4/8 um, mult 2 of 4 fingers in 2 rows, b on vdd and tapping its own well, in a p-tap ring | g vdd vss |

Each cell is drawn by cells/CELL.tcl and has a schematic xschem/CELL.sch. `grove::ringed_cell name primitive types` starts such a cell: it places the primitive inside rings of the types you give from the inside out, `p` around an NMOS or `{n p}` around a PMOS in its well, labels vss on the outer ring and returns the box of each ring. Ports are labelled on met2 at the cell edge, and the substrate tie `vss` on the outer ring's met1. The mirror test cells bring each net out along its riser. tc_mimarray is the exception, with `top` on met4 and `bottom` on met3 at the cell edge, carried over the ring. tc_gatecap has only the p-tap ring, because its rows tap the well under every rail. The committed LEF views in lef/ must equal the ones that `make` writes into build/lef/.

## Sizing

sizing/gmid.tcl sweeps both thick-oxide devices at eight lengths and six corners into build/gmid/, and sizing/size_csa.tcl sizes the CSA and its bias network from those tables. The sizes go to build/sizing/csa_sizes.tcl, which must equal the committed design/csa_sizes.tcl. sizing/check_core.tcl then simulates the sized core with ideal bias at tt, tt_hot, fs_hot and ff_hot. doc/sizing.md describes the method, the sizes and the check.

| Device | Size |
|---|---|
| M1 | 10 fingers of 4/0.5 um |
| M2 | 10 fingers of 4/4 um, stacked on M1 |
| M3 | 13 fingers of 4/2 um |
| M4 | 100 mirror units of one 4/8 um finger, 5 units in the reference |
| Cf | 2 MIM units of 2.355 by 2.355 um |
| Mf | 0.42/4 um |

## CSA

xschem/csa.sch is the CSA with its bias network, drawn from the library's symbols, and xschem/csa.sym its symbol with the ports vdd, vss, ibias, in and out. The schematic reads every size and unit count from design/csa_sizes.tcl through xschem/csa_values.tcl, and the netlist build stops with a message when that file is missing or garbled. benches/supply.sp prints the supply current and Mf's resistance, and benches/startup.sp ramps the supply. benches/step.sp steps the CSA at 1, 5, 10, 15, 20 and 25 fC and holds `out` in levels to read the feedback network's charge curve on the same instance, and its post script benches/step.tcl prints the gain, static error, settling time, nonlinearity and cf_eff_ff. checks/probe.tcl opens the loop at `out` with a Tian probe, holds Mf's DC path through a large inductor and prints the phase margin, the unity-gain frequency and the loop gain at 1 kHz. benches/noise.sp integrates the noise through an ideal CR-RC2 shaper of 1 us peaking and prints the ENC, and `make trnoise` runs checks/trnoise.tcl, which drives the same shaper with trnoise sources sized from .noise and compares the two RMS values at tt. signoff/csa.toml adds the corners ss_cold_3v0_low and ss_hot_low, the two crossings of design review finding S1, and plants the faults half_cf and short_input from tests/faults/. `make margins` runs checks/margins.tcl, which tabulates every device's saturation margin at the 14 corners in build/csa/margins.csv. cells/csa.tcl draws the CSA's layout from the primitives, and `make extracted` extracts it with cells/csa_extract.tcl and merges its identical parallel fingers with checks/merge_fingers.tcl into build/extraction/csa_merged.spice, on which signoff/csa.toml signs the CSA off. The faults open_cascode_bias_lvs and open_cascode_bias_gain cut M3's gate from vcn in the layout, and checks/gain_check.tcl steps the cut extraction for the second. `make check-layout` runs checks/layout_check.tcl, which checks the n-tap and p-tap rings around M1 and the load mirror's end dummies in the drawn GDS, and which the faults no_guard_ring_n, no_guard_ring_p and missing_dummy use. doc/csa.md is the guide, with the figures.

## Tests

`make test` runs tests/run.tcl, which runs every tests/*.test file, those named *_magic.test inside Magic. It prints each failure and the lines that the tests print, and ends with a line of the form `N passed, N failed`. A case listed in tests/misses still counts as failed but does not fail the run.

tests/mirror_sim.test simulates the schematic netlists of the mirror test cells at tt in ngspice with 0.5 uA into ref and the outputs held at 1.5 V. Each output of tc_mirror_n must carry its count over the reference's within 3 %, and tc_mirror_p's outputs 2 and 1 times the reference within 10 %. tests/layout_magic.test rings mirrors of one to seven rows and finds no error under Magic's full rules. The figures below are from `tclsh tests/run.tcl` in a worktree at commit 4d73cb8.

| Output | Wanted | Simulated |
|---|---|---|
| tc_mirror_n out1, 20 units | 2.0 uA | 2.0139 uA, +0.70 % |
| tc_mirror_n out2, 4 units | 0.4 uA | 0.4028 uA, +0.70 % |
| tc_mirror_n out3, 2 units | 0.2 uA | 0.2014 uA, +0.70 % |
| tc_mirror_p out1, 4 units | 1.0 uA | 1.067 uA, +6.7 % |
| tc_mirror_p out2, 2 units | 0.5 uA | 0.533 uA, +6.7 % |

Files named *_extracted.test read the netlists that the sign-off extracts, so `make check` runs them after it with `make test-extracted`. tests/mim_extracted.test simulates the extracted tc_mimarray at tt in ngspice and compares the capacitance between `top` and `bottom` with a hand calculation from the kit's terms, C = ca (W + dw)(L + dw) for each unit. It passes within 5 %. The figures below are from `bash .ci/run` on a clean clone of commit b2766f4.

| Part of the capacitance | Value |
|---|---|
| Area, ca W L for two units | 23.040 fF |
| Perimeter, the rest of the hand calculation | 2.970 fF |
| Hand total | 26.010 fF |
| Simulated | 26.534 fF |
| Wiring, simulated minus the devices | 0.524 fF, or 2.02 % |

tests/benches.test runs benches/supply.sp and benches/startup.sp unchanged on stand-in CSAs of ideal elements from tests/cases/benches, with `.param vdd=3.3` and the stand-in put before the deck as signoff does. The start-up stand-in moves out only inside the bench's window, 1.01 ms to 1.11 ms, apart from a 20 mV pulse that ends at 1.006 ms, so that a window that opens early reads 20 mV.

| Figure | Stand-in | Expected |
|---|---|---|
| idd_ua | 3.3 V over 330 kOhm, with the 0.5 uA reference | 10.5 |
| rf_gohm | 5 GOhm from in to out | 5, within 1 % |
| startup_error_mv | out 11 mV above and 4 mV below its operating point, and the reverse | 11 |
| startup_error_mv | out 9 mV above and 3 mV below its operating point, and the reverse | 9 |

tests/rshunt.test runs build/netlist/csa.spice at tt with the kit's models and the [spice] options of signoff/csa.toml, and again without rshunt. It fails when the quiescent out minus in moves by 1 mV or more.

tests/junctions.test checks the drain and source areas and perimeters that the primitives' schematics give the kit's devices, against strips of 0.29 um on each finger. ngspice evaluates those terms inside the kit's subcircuit, where W is the whole width, so the schematics write them over W/nf as the kit's own template does.

tests/step.test runs the step post script on hand-made waveforms, staircases and leak tables from tests/cases/step: settling just inside and just outside the 0.1 % band on both sides, steps 0.49 % and 0.51 % too large and too small, nonlinearity with unequal deviations of opposite sign in both orders, a charge curve against its hand integral within 0.1 %, and missing and garbled inputs. tests/step_csa.test runs benches/step.sp unchanged on the CSA schematic at tt and compares cf_eff_ff with an AC-integrated charge curve within 0.3 % and with the kit's MIM terms within 3 %, the 1 fC gain with the 25 fC gain within 1 %, and settle_ns with ngspice's meas of the last band exit within 1 ns. doc/csa.md gives the figures.

tests/probe.test holds the loop probe to a two-pole network of ideal elements whose phase margin, unity-gain frequency and loop gain at 1 kHz the test works out by hand, with Mf in the network and out of the loop, and to netlists without Mf, without Cf or garbled, which fail with a message. tests/loop_csa.test compares the unity-gain frequency at tt with the closed-loop bandwidth, and tests/step_csa.test the static error with 1/(1+T0). tests/noise.test runs benches/noise.sp on a stand-in with a known series noise, for the shaper's peak at 2 tau and 2/e^2 and the ENC of white and 1/f noise against closed-form integrals. tests/noise_csa.test compares the ENC at tt with a hand calculation and checks that no device gives negative noise. tests/trnoise.test covers the transient noise check's window, source sizing, fit and readers, and shows sources twice too large failing on a resistor network. doc/csa.md gives the figures.

tests/well.test checks the ring's net, its refusals and the cell names, and tests/well_magic.test extracts a ring on sb, shows two wells one grid step inside 2.0 um failing nwell.8 and clean at 2.0 um, and extracts tc_well with device a's body on vdd and device b's on sb. tests/buses.test refuses each bad bus order of the transistor and the mirror. tests/buses_magic.test draws Mf, M3 and the load mirror in their default orders and in the orders of doc/csa.md, extracts both in Magic and finds the coupling between the named buses at least halved, and finds the same devices in both orders. tests/gatecap.test refuses each gate-capacitor parameter just past its limit and garbled, and netlists both schematics from tests/cases/gatecap/both.sch to read their junction terms in ngspice. tests/gatecap_magic.test extracts capacitors of both polarities in one to three rows, finds each device's drain, source and body on b and its gate on g, and finds ringed capacitors of both polarities in one to four rows clean under Magic's full rules. It also rings a PMOS row by its rail rather than its well and sees diff/tap.20 and diff/tap.11 fail.

tests/layout_check.test draws small layouts with cut rings, missing or misconnected dummies and a wrongly named input, and holds each failure of the layout check. tests/merge_fingers.test merges hand-made fingers, dummies and MIM units from tests/cases/merge and refuses garbled, unknown and continued device lines. tests/gain_check.test holds the gain check's window just inside and just past both limits. tests/merged_extracted.test steps the merged and the per-finger extraction at tt and holds every figure within 0.2 %, and tests/wiring_extracted.test compares cf_eff_ff of the extraction and the schematic with the wiring between `in` and `out`, and steps the extraction with and without the wiring on ibias, the mirror's gate.

tests/margins.test covers checks/margins.tcl, its readers and the role of every device in the CSA netlist. tests/csa_bias.test compares the margins and Rf that sizing/size_csa.tcl predicts at tt from the gm/ID tables with the simulated ones, within 20 %. tests/csa_netlist.test builds the CSA netlist from a missing and from garbled sizes files and checks that the build stops with a message and leaves no netlist.
