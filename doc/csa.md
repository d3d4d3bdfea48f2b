# The CSA schematic

The charge-sensitive amplifier is a PMOS common-source input M1 with its cascode M2, loaded by an NMOS cascode M3 on the mirror output M4, with the MIM array Cf and the subthreshold PMOS Mf from `in` to `out`. A positive charge into `in` moves `out` down by Q/Cf. The block is meant for a positive charge only. A negative charge moves `out` up, where Mf conducts and takes a large charge away at once. xschem/csa.sch draws it from the library's symbols alone, and every size and unit count comes from design/csa_sizes.tcl, which sizing/size_csa.tcl writes (see the sizing guide). The only ideal elements are in the benches.

The figures on this page come from `bash .ci/run` on clean clones limited to two cores, the charge step's from commit 2ee6c6a and the loop, noise and run-time figures from commit 9f18de9, unless a table names another run. The run at 9f18de9 gave the same step figures. The commands that made them are named with each table. The figures of the sections before Layout are of the schematic, and section Layout gives those of the extracted layout.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.3 V, 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| ibias | input | 0.5 uA sunk into the block from a source to vdd, the value at which the rows are met |
| in | input | detector node, 100 fF outside the block, for a positive charge and no DC leakage |
| out | output | charge output, 250 fF outside the block |

## The circuit

One NMOS mirror on `ibias` gives every current of the block, so every current scales with the reference. Settling therefore fails the 150 ns row at ff_hot_3v0 and ss_hot with the reference 10 % low, and the supply current fails 12 uA with it 5 % high. The mirror's units are one 4/8 um finger of 0.1 uA each, 5 in the reference, 100 for M4, 2 for the cascode reference stack and 1 for the replica. The other bias currents are PMOS copies of the reference stack's current.

The cascode gate vcp comes from a stack of 0.2 uA, a triode top on a copy of M2 at M2's current per square, which sets the stack's lower node vcp_reference about one M1 drain drop below where M2's gate belongs. A PMOS level shift under it and a PMOS source follower of three times its size and current put vcp at the same level with a low impedance. Both have their body on their source. While the input slews, M1 turns off, its drain falls by about 0.3 V and M2's gate capacitance pulls vcp down with it. Each millivolt left on vcp moves the output by about 0.65 mV through M1's drain, so vcp must return within the settling time. In flat ngspice decks of the same devices, kept outside the repository, the stack alone recovered with a time constant near 115 ns, and the follower brings vcp back within about 60 ns of the charge.

The cascode gate vcn comes from a 0.2 uA PMOS copy of the reference stack into a 0.42/8 um NMOS diode over two 0.42/20 um devices in series. They hold M4's drain near 0.5 V, where M4's drain capacitance is small. With M4's drain near 0.3 V, the output swing moved vcn, and through M4's large drain capacitance it moved the mirror's gate, which recovers only in microseconds.

vcn, vcp_reference and the follower's gate `shift` each have a PMOS gate capacitance to vdd, 44 and twice 22 fingers of 4/8 um. Tying them to vdd rather than vss makes vcn rise with the supply, so M3 conducts during the ramp and the output starts from above its quiescent level.

The replica sets Mf's gate vfb. A copy of M1 of 5 fingers at 0.1 uA runs at a fiftieth of M1's density, so it sits about 0.2 V above `in`. Below it, 50 copies of Mf at 2 nA each set vfb. Mf then runs with that 0.2 V less on its gate than its copies and carries a few picoamperes, which gives Rf of several gigaohms. Mf can sink no more than those few picoamperes, so the detector's DC leakage must stay well below them, and after a full-scale charge `out` needs milliseconds to return. The rows hold for a single charge from the quiescent level with no leakage. Every replica body and Mf's body are on vdd.

## Devices

| Device | Instance | Primitive | Size |
|---|---|---|---|
| M1 and M2 | x1 | cascode_p | 10 fingers of 4/0.5 um under 10 fingers of 4/4 um |
| M3 | x2 | transistor_n | 13 fingers of 4/2 um |
| Reference, M4 and sinks | x3 | mirror3_n | units of one 4/8 um finger, 5, 100, 2 and 1 |
| Cf | x4 | mimarray | 2 units of 2.355 by 2.355 um |
| Mf | x5 | transistor_p | 0.42/4 um |
| vcp reference top | x6 | transistor_p | 2 fingers of 0.42/20 um |
| vcp reference diode | x7 | transistor_p | 4/20 um |
| Level shift | x8 | transistor_p | 4 fingers of 4/1 um |
| Follower source | x9, x10 | transistor_p | 3 copies of x6 and x7 |
| Follower | x11 | transistor_p | 3 copies of x8 |
| vcn copy | x12, x13 | transistor_p | one copy of x6 and x7 |
| vcn stack | x14, x15, x16 | transistor_n | 0.42/8 um diode over two 0.42/20 um |
| Replica of M1 | x17 | transistor_p | 5 fingers of 4/0.5 um |
| Replica of Mf | x18 | transistor_p | 50 copies of 0.42/4 um |
| Bypass capacitors | x19, x20, x21 | transistor_p | 44, 22 and 22 fingers of 4/8 um |

## Bus orders and well ties for the layout

cells/csa.tcl draws each device below with the bus order and the well that the table gives, so that no two buses that must not couple lie side by side. A primitive's buses run from the devices up in the order you give, and each bus neighbours only the ones before and after it.

| Device | Primitive | Bus order | Well or body | Why |
|---|---|---|---|---|
| M1 and M2 | cascode p | g d m gc | a vdd well | `in` on g lies beside `out` on d, where its capacitance adds to Cf, and away from vcp on gc |
| Mf | transistor p | g s d | a vdd well | vfb on g lies beside `in` and away from `out` on d |
| M3 | transistor n | d s g | the substrate | `out` on d lies beside M4's drain on s, a low-impedance node, and away from vcn on g |
| Reference, M4 and sinks | mirror n of {5 100 2 1} in 3 rows | ref out2 out3 vss out1 | the substrate | M4's drain, out1, stands outermost behind a shield bus on vss |
| Level shift | transistor p | g s d | its own well tied to vcp_reference | its body is on its source |
| Follower | transistor p | g s d | its own well tied to vcp | its body is on its source |
| Bypass capacitors | gatecap p, 66, 22 and 22 fingers of 4/8 um, each in 2 rows | g and b | b on vdd, tapped under every rail | a gate-capacitor row has no s or d bus and no dummies |
| Every other PMOS | transistor p | the default | a vdd well | its body is on vdd |

The orders keep `out` and M4's drain away from the nodes that recover slowly, ibias, vfb, vcp and the shift node. Charge that the output's swing puts on one of them comes back as a tail on `out`. In scratch runs of earlier merged extractions outside the repository, 1.94 fF between `out` and vfb alone took settle_ns at tt from 133 to 316 ns, and turning the couplings of M4's drain to the shift node and to ibias into capacitance to vss, as a shield does, took ss_cold_3v0_low from 296 to 112 ns. A bus order in the mirror may name the rail's net once, vss here, and the mirror then draws a shield bus there that joins the rail on the rail's riser.

tests/buses_magic.test draws library orders in Magic and extracts them. Its run in `bash .ci/run` on a clean clone of commit 9e47c4f gave these couplings. The test's transistor and mirror cases keep the orders that the layout used before, because they check the library's orders, not the CSA's choice.

| Device | Buses | One order | Another order |
|---|---|---|---|
| M1 and M2, 10 fingers of 4/0.5 and 4/4 um | g to gc | 6.667 fF in g gc m d | 2.180 fF in g d m gc |
| Mf, 0.42/4 um | s to d | 1.334 fF in g s d | 0.044 fF in s g d |
| M3, 13 fingers of 4/2 um | d to s | 4.067 fF in g s d | 0.935 fF in d g s |
| Load mirror, 107 units of 4/8 um in 3 rows | ref to out1 | 116.274 fF in ref out1 out2 out3 | 29.107 fF in ref out2 out3 out1 |
| Load mirror, 107 units of 4/8 um in 3 rows | out1 to out3 | 89.946 fF in ref out2 out3 out1 | 4.966 fF in ref out2 out3 vss out1 |

tests/gatecap_magic.test draws the three bypass capacitors in 2 gate-capacitor rows each and as single transistors. In the same run they take 4645.5 um2 as rows against 5975.4 um2 as transistors, 22.3 % less.

The mirror keeps 29 fF between ref and out1 in any order, because every drain strip of M4 crosses the gate bus on its way up when the gate bus lies nearest the devices, and the gate strips cross out1 when out1 lies nearest. That coupling is why vcn takes 66 bypass fingers rather than 44, which left the cold low-capacitor corners at 268 to 296 ns in scratch runs of the extraction. The shield bus between out3 and out1 puts out1's neighbour coupling on vss, so M4's drain reaches neither vfb nor the shift node through the mirror's buses.

## Layout

cells/csa.tcl draws the whole CSA from the library's primitives at the sizes of design/csa_sizes.tcl, and `make build/gds/csa.gds` writes build/gds/csa.gds and build/lef/csa.lef. lef/csa.lef is committed, and signoff's rebuilt check holds it to the built one.

![Floorplan of the CSA](csa/floorplan.png)

`make doc/csa/floorplan.png` draws the picture from the GDS with cells/csa_floorplan.py, which runs under KLayout's Python module (`PYTHON_EXE`).

| Band, from the bottom | Blocks, from the left | Why |
|---|---|---|
| NMOS | the load mirror, 108 units of 4/8 um in 3 rows | one common-centroid array with its end dummies and a tap under every rail, at the bottom, so that no stub crosses its gate |
| NMOS | M3, the vcn diode and the two vcn stack devices | their stubs reach the channel without crossing the mirror, and the mirror's rail taps just below keep them within reach of a tap |
| Channel | 17 metal3 tracks, one a net, in 20 slots, ibias at the bottom under vss and `in` at the top | every net crosses the channel once, ibias and vfb lie below `out`, so that `out`'s stubs from the PMOS band never cross them, and free slots beside `out` and under `in` keep their neighbours 1.06 um away |
| PMOS | the MIM array, M1 and M2 with Mf in an n-tap ring on vdd inside a p-tap ring on vss, the level shift in a well on vcp_reference, the follower in a well on vcp, and the stack diodes in a ring on vdd | Cf, M1's gate and Mf's source sit together at the left end, where `in` stays short |
| PMOS | the stack tops, the replica and the bypass capacitors in one ring on vdd | the long 20 um devices and the gate-capacitor rows fill the width of the mirror |

The input pair is drawn with a tap under its source rail, so M1's well has a tie of its own besides its ring. Wells on different nets stand 2.66 um apart from ring to ring, 2.0 um from well to well. Each bus of a primitive joins its net through a metal2 stub to that net's track. A stub may cross the buses of other primitives, where each crossing adds a few attofarads, but no stub runs under the MIM array.

### Layout check

`make check-layout` runs checks/layout_check.tcl on build/gds/csa.gds, and `make check` runs it before the sign-off. The check reads the GDS flat in Magic, extracts it, and checks what LVS and extraction cannot see, because a missing ring changes no net and LVS drops dummies.

| Step | What the check does |
|---|---|
| Input device | finds the PMOS fingers whose gate is on `in`, and the n-well that holds them |
| n-tap ring | requires the n-tap and its contacts that meet that well to close a loop around the input device, and the loop to be on vdd, as Magic's getnode names it at one of its taps |
| p-tap ring | requires the p-tap and its contacts within 10 um of that well, and outside it, to close a loop around the whole well, on vss |
| Mirror rows | takes the rows of the NMOS whose gates are on `ibias`, and requires each row to end on both sides in a device whose four nets are all vss |

In `bash .ci/run` on a clean clone of commit c3882d9 the check found the input device's 10 fingers in the n-well from (21.82, 14.98) to (95.21, 25.65) um, the n-tap ring on vdd and the p-tap ring on vss around it, and three mirror rows of 36 units each with their dummies on vss at x = 0.89 and 329.45 um. A loop counts as closed when no path of free cells, corners included, leads from outside the taps to the points it must hold. The check prints each ring and row with its coordinates, and exits with a message that names the ring or row that fails. A missing layout, one that Magic cannot read or that holds no cell csa, a missing input device or mirror, and an extraction line it cannot read make it fail. tests/layout_check.test draws small layouts in Magic from tests/cases/layout_check/draw.tcl and holds an n-tap ring cut by one grid step on its left and on its right, a cut p-tap ring, a mirror row without its left dummy and one without its right dummy, a dummy whose gate is on another net, an input device with its gate on another net, and a missing and a garbled layout. Each fails with its message, and the layout with both rings and both dummies passes.

### Extraction for the sign-off

Magic extracts every finger as a device of its own, 391 devices against 25 in the schematic today, and a step run on the per-finger netlist of 369 devices took 65.8 s at tt and 64.5 s at ss_cold_3v0 in `signoff sim` at commit b613d47. `make extracted` therefore extracts the layout flat in Magic with cells/csa_extract.tcl, and checks/merge_fingers.tcl joins identical parallel fingers into one device with their count as mult and m, as the schematic's devices have. The result, build/extraction/csa_merged.spice, has 36 devices and keeps every wiring capacitance, and signoff/csa.toml signs the CSA off on it with the `extracted` key. tests/merged_extracted.test steps both netlists at tt and asks every figure within 0.2 %. In `bash .ci/run` on a clean clone of commit 9e47c4f the gains, static errors, settle_ns and cf_eff_ff lay within 0.075 % of the per-finger netlist's, and inl_pct, 0.00213 %, lay 0.257 % away, a listed miss. The step took 4.8 s against 61.3 s.

### Area and wiring

The LEF is 376.08 by 104.38 um. tests/wiring_extracted.test sums the extraction's wiring capacitance on each net, which the schematic lacks, and steps both netlists at tt. Its run in `bash .ci/run` on a clean clone of commit 9e47c4f gave these figures.

| Node | Wiring on the extracted netlist |
|---|---|
| `in` | 32.48 fF, 8.53 fF of it to `out` |
| `out` | 50.06 fF, 8.53 fF of it to `in` |
| M4's drain | 259.00 fF, 181.89 fF of it to vss and its shield bus, and 29.03 fF to ibias |
| vcp | 140.02 fF |

cf_eff_ff reads 25.5256 fF on the extracted netlist and 16.9869 fF on the schematic, 8.5388 fF apart, against 8.5340 fF of wiring between `in` and `out`. `make wiring` writes that difference into design/csa_wiring.tcl, and the sizing centres Cf on it (doc/sizing.md). `out` couples to vfb by 0.689 fF, to ibias by 0.102 fF and to the shift node by less than 1 aF, and tests/wiring_extracted.test holds each under 1 fF.

### Results after extraction

The sign-off judges every bench on the merged extraction. The extracted column is from `signoff run signoff/csa.toml` in `bash .ci/run` on a clean clone of commit 9e47c4f, which ended SIGNOFF PASS. The schematic column is from `signoff sim signoff/csa.toml BENCH --schematic` for each bench on the same commit.

| Row | Limit | Schematic | Where | After extraction | Where | Status |
|---|---|---|---|---|---|---|
| charge_gain | 32 to 48 mV/fC | 48.19 to 72.82 mV/fC | ss_hot_low | 34.13 to 44.94 mV/fC | ss_hot | met |
| settling | 150 ns | 3050 ns, the output clipped | ff_hot_3v0 | 144.8 ns | ff_hot_3v0 | met |
| static_error | 0.5 % | 9.05 %, the output clipped | ss_cold_3v0_low | 0.217 % | ff_hot_3v6 | met |
| phase_margin | 60 degrees | 77.90 degrees | ss_cold | 78.53 degrees | ss_cold | met |
| supply_current | 12 uA | 11.586 uA | ss_hot | 11.585 uA | ss_hot | met |
| enc | 200 e | 34.46 e | ss_hot | 40.33 e | ss_hot | met |
| feedback_resistance | 2 GOhm | 6.97 GOhm | ss_cold | 7.09 GOhm | ss_cold | met |
| startup | 10 mV | 0.55 mV | ss_hot | 1.91 mV | sf_hot | met |
| charge_gain_mc | 32 to 48 mV/fC | 58.58 to 59.33 mV/fC | sample 1 | 39.05 to 39.34 mV/fC | sample 8 | met |
| settling_mc | 150 ns | 142.8 ns | sample 1 | 112.0 ns | sample 10 | met |
| static_error_mc | 0.5 % | 0.149 % | sample 5 | 0.137 % | sample 28 | met |
| phase_margin_mc | 60 degrees | 79.80 degrees | sample 20 | 79.90 degrees | sample 23 | met |
| supply_current_mc | 12 uA | 11.787 uA | sample 28 | 11.891 uA | sample 23 | met |
| enc_mc | 200 e | 32.18 e | sample 2 | 37.75 e | sample 28 | met |
| feedback_resistance_mc | 2 GOhm | 6.89 GOhm | sample 5 | 5.77 GOhm | sample 24 | met |

The schematic misses the gain window at every corner, because Cf is centred with the 8.54 fF of `in` to `out` wiring that only the layout draws, so the schematic's Cf is about 17 fF. At the low-capacitor corners its 25 fC step then drives `out` into M3's and M4's headroom, which gives the clipped settling and static error. You judge the design on the extraction, and the schematic serves for operating points, margins and noise. Over the 16 corners after extraction settling runs from 86.4 to 144.8 ns, and the hot corners with low capacitors are the slow ones, because the larger output step there takes longer to slew.

`make check` runs the nine planted faults in the same run, and all are caught (section Planted faults).

## Building and checking

| Command | What it does |
|---|---|
| `make build/netlist/csa.spice` | checks design/csa_sizes.tcl with xschem/csa_values.tcl, then netlists the schematic |
| `make margins` | runs the operating point at the 14 corners and writes build/csa/margins.csv and build/csa/levels.csv |
| `make build/gds/csa.gds` | draws the CSA's layout with cells/csa.tcl and writes its GDS and LEF |
| `make extracted` | extracts the layout in Magic and merges its parallel fingers into build/extraction/csa_merged.spice |
| `make wiring` | steps the extraction and the schematic at tt and writes the wiring that the sizing reads to build/wiring/csa_wiring.tcl |
| `signoff sim signoff/csa.toml step` | the charge step on the merged extraction, and so every bench without `--schematic` |
| `signoff sim signoff/csa.toml supply --schematic` | supply current and Rf at the 14 corners and on the 30 mismatch samples |
| `signoff sim signoff/csa.toml startup --schematic` | the start-up bench at the 14 corners |
| `signoff sim signoff/csa.toml step --schematic` | the charge step at the 14 corners, the two crossings of finding S1 and the 30 mismatch samples |
| `signoff sim signoff/csa.toml loop --schematic` | the loop probe at the 16 corners and on the 30 mismatch samples |
| `signoff sim signoff/csa.toml noise --schematic` | the noise bench at the 16 corners and on the 30 mismatch samples |
| `make trnoise` | the transient noise check at tt, which `make check` runs |
| `make plots` | steps the merged extraction and probes the schematic at tt through signoff and draws doc/csa/step_tt.png with benches/step_plot.tcl and doc/csa/loop_tt.png with benches/loop_plot.tcl |

A missing or garbled sizes file stops the netlist build with a message that names the value, and tests/csa_netlist.test holds that.

## Quiescent levels

Made by `make margins`. The corners shown are tt, the one with the lowest output and the one with the highest.

| Node | tt | ss_cold_3v0 | fs_hot |
|---|---|---|---|
| in | 2.341 V | 1.901 V | 2.541 V |
| out | 2.341 V | 1.902 V | 2.542 V |
| input_drain (M1's drain) | 3.029 V | 2.752 V | 2.990 V |
| vcp | 1.715 V | 1.342 V | 1.821 V |
| vcn | 1.567 V | 1.612 V | 1.677 V |
| load_source (M4's drain) | 0.527 V | 0.502 V | 0.617 V |
| vfb | 1.494 V | 0.854 V | 1.969 V |

## Saturation margins

The margin is |VDS| - |VDSAT| from the models at the operating point, made by `make margins`. The check fails when a device meant to be saturated has a margin of zero or less at any corner. The triode tops and bottoms of the stacks, Mf at zero VDS and the three gate capacitors are reported there but not held.

| Device | Margin at tt | Least margin | Where |
|---|---|---|---|
| M1 | 0.187 V | 0.154 V | ff_cold |
| M2 | 0.467 V | 0.200 V | fs_hot |
| M3 | 1.727 V | 1.324 V | ss_cold_3v0 |
| M4 | 0.457 V | 0.374 V | ff_cold |
| Mirror reference | 0.736 V | 0.597 V | sf_hot |
| Cascode reference sink | 0.745 V | 0.234 V | ss_cold_3v0 |
| Replica sink | 1.423 V | 0.792 V | ss_cold_3v0 |
| vcp reference diode | 1.105 V | 0.933 V | fs_hot |
| Level shift | 0.855 V | 0.635 V | fs_hot |
| Follower source cascode | 1.110 V | 0.940 V | fs_hot |
| Follower | 1.666 V | 1.300 V | ss_cold_3v0 |
| vcn copy cascode | 1.258 V | 0.955 V | ss_cold_3v0 |
| vcn stack diode | 0.958 V | 0.824 V | sf_hot |
| Replica of M1 | 0.691 V | 0.457 V | fs_hot |
| Replica of Mf | 1.016 V | 0.759 V | fs_hot |

M1 has the least room, 0.154 V at ff_cold. The output at rest is its highest at fs_hot, where M2 keeps 0.200 V.

## Current budget

Branch currents at the operating point, made by `make margins`. ss_hot draws the most of the 11 corners at 3.3 V.

| Branch | tt | ss_hot |
|---|---|---|
| Reference | 0.500 uA | 0.500 uA |
| M1, M2, M3 and M4 | 9.950 uA | 9.984 uA |
| vcp reference stack | 0.200 uA | 0.200 uA |
| Follower | 0.600 uA | 0.601 uA |
| vcn stack | 0.200 uA | 0.200 uA |
| Replica | 0.101 uA | 0.101 uA |
| Total from vdd | 11.551 uA | 11.586 uA |

`signoff sim signoff/csa.toml supply --schematic` gives 11.516 to 11.586 uA over the 11 corners at 3.3 V and 11.316 to 11.787 uA over the 30 mismatch samples, against at most 12 uA. The block has no start-up device, so nothing else draws current.

## Feedback resistance

Rf is Mf's small-signal resistance at the operating point. The supply bench reads it as the voltage between `in` and `out` for a unit AC current into `in` at 1 mHz, where Cf and the detector are open. `signoff sim signoff/csa.toml supply --schematic` gives 6.97 GOhm at ss_cold to 12.69 GOhm at sf_hot, and 6.89 to 22.28 GOhm over the mismatch samples. The project's rows feedback_resistance and feedback_resistance_mc hold it at 2 GOhm or more.

With Cf from the kit's MIM terms at each corner's capacitors (25.10 fF typical, 20.68 fF low, 30.15 fF high), and without Mf's capacitance or wiring, Rf Cf is least at ss_cold, 210 us, and 173 us on mismatch sample 5 at tt. The requirement is 50 us.

## Start-up

The start-up bench ramps vdd from 0 V in 10 us and reports the largest distance of `out` from its quiescent level between 1.01 ms and 1.11 ms. The sign-off gives 0.04 to 1.97 mV over the 14 corners and the two S1 crossings, the most at ss_hot, against 10 mV. The project's row startup holds it at the corners.

## Charge step

benches/step.sp steps the CSA with a 1 ns current pulse into `in` at 50 ns, one transient for each charge of 1, 5, 10, 15, 20 and 25 fC, and writes the waveforms. benches/step.tcl, the post script that signoff runs after the deck, reads them and prints the figures below. The 25 fC run has a time step of at most 0.2 ns for the settling time, and the others take 1 ns steps.

| Figure | Charges | Meaning |
|---|---|---|
| gain_mv_fc | 1, 10, 25 fC | the step amplitude over the charge, where the amplitude is the quiescent output less a straight line fitted to `out` from 1 us to 3 us after the charge and extrapolated back to the charge |
| static_error_pct | 1, 10, 25 fC | the absolute difference between the charge that the feedback network holds at the step amplitude, Q_fb(V), and the charge, in percent of the charge |
| settle_ns | 25 fC | the time from the charge to the last exit of `out` from a band of 0.1 % of the amplitude around the fitted line |
| inl_pct | all six | the largest deviation of the six amplitudes from their least-squares line, in percent of the 25 fC amplitude |
| cf_eff_ff | none | Q_fb(1 V) over 1 V |

The post script checks that each run injected its charge within 0.1 %. A step larger than the last held level of 1.6 V, or one that goes the wrong way, has its Q_fb extended from the end segment of the curve, and the script prints a note. An output still outside the band at the end of the run reads as the whole run. A missing or garbled waveform, a fit window that the run does not cover or a curve of fewer than 10 levels stops the script with a message, and tests/step.test holds each of these cases.

### The feedback charge curve

Q_fb is read on the stepped instance itself, so the curve carries the same mismatch draw as the steps. `in` and `out` hang on hold sources at their quiescent levels through resistors of 1e15 ohm while the steps run. For the curve the deck switches them to 1 kohm with alter. It then moves `out` down in levels 2 mV apart up to 40 mV, because Mf's capacitance changes steeply there, and in coarser levels up to 1.6 V. Each level is held for 195 ns near zero and 295 ns beyond, and an integrator on the hold of `in` takes the charge at the end of each level.

Mf carries a DC current of 0.2 to 2.6 pA into `in` while `out` is held below it, about 0.02 fC over the staircase. That is 2 % of 1 fC, so the deck also sweeps the held levels in DC, and the post script takes the DC current integrated over the staircase out of the charge. A first version took the current at the end of each level as the DC current. That current still held the ringing of the trapezoidal integration, and the curve read 1.8 % low near zero.

The held curve at tt gives 25.11 fF at 1 V, and the second calculations below compare it with an AC-integrated curve.

## Loop gain

checks/probe.tcl is the loop bench, a command that signoff runs once for each corner and sample. It copies the netlist that signoff gives it and finds Cf and Mf in `csa` by their library cells, `mimarray` and `transistor_p`, or by the kit's MIM and PMOS devices in a flat netlist. It moves their terminals on `out` to new nodes. Cf's terminal goes to the probe node `feedback`, which becomes a port of the copy, and so does any plain capacitor between `in` and `out`. Mf's terminal goes to `out` through an ideal 1e15 H inductor, which keeps the operating point and takes Mf out of the AC loop (design review finding R7). A Tian probe, a voltage source from `out` to `feedback` and a current source into `feedback`, is run twice from 10 Hz to 10 GHz, and the loop gain is Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2).

| Figure | Meaning |
|---|---|
| pm_deg | 180 degrees plus the phase of T where abs(T) crosses 1, the least margin where it crosses more than once |
| ugf_mhz | the frequency of that crossing, interpolated in log frequency |
| loop_gain_db | abs(T) at 1 kHz in dB |

The probe stops with a message when it finds no Cf or no Mf on `out`, when ngspice fails or reports a singular matrix, when a data line is garbled or when abs(T) never crosses 1. It writes the Bode data to loop.data in its run folder, and benches/loop_plot.tcl draws it. tests/probe.test holds the probe to a two-pole network of ideal elements whose margin and crossing are worked out in the test, and holds each failure. The sign-off in the `bash .ci/run` at commit 9f18de9 gives these figures.

| Corner | pm_deg | ugf_mhz | loop_gain_db |
|---|---|---|---|
| tt | 76.97 | 9.851 | 54.82 |
| tt_cold | 76.73 | 10.907 | 56.33 |
| tt_hot | 77.52 | 8.722 | 51.44 |
| ss_cold | 74.80 | 12.642 | 58.54 |
| ss_hot | 75.68 | 10.098 | 54.03 |
| ff_cold | 78.58 | 9.266 | 53.96 |
| ff_hot | 79.33 | 7.413 | 48.49 |
| sf_cold | 76.52 | 10.865 | 56.91 |
| sf_hot | 77.21 | 8.733 | 53.12 |
| fs_cold | 76.95 | 10.952 | 55.61 |
| fs_hot | 78.04 | 8.678 | 48.49 |
| ss_cold_3v0 | 74.88 | 12.594 | 58.53 |
| ff_hot_3v0 | 79.35 | 7.401 | 48.56 |
| ff_hot_3v6 | 79.32 | 7.422 | 48.31 |
| ss_cold_3v0_low | 77.99 | 9.463 | 55.48 |
| ss_hot_low | 78.67 | 7.573 | 50.97 |

The margin is 74.8 degrees at worst, at ss_cold, against the 60 degrees of the phase_margin row. The 30 mismatch samples give 76.86 to 77.11 degrees. The second pole lies near 100 MHz, ten times the crossing, where the phase passes -180 degrees.

![Loop gain at tt](csa/loop_tt.png)

The plot shows the loop gain at tt, made by `make plots`. Below about 10 kHz the loop gain is flat, because with Mf out of the loop `in` sees only capacitors. It is 3 dB down at 19 kHz, the output's resistance against the load and the feedback network.

At 1 kHz M1's drain, the cascode node, still moves about 23 times as far as `in` and the other way, so M1's gate-drain capacitance loads `in` with about 340 fF besides Cf, against about 157 fF at 1 MHz (tests/step_csa.test prints both). The feedback factor at 1 kHz is therefore about half of the one that the charge step sees within its first microseconds, and loop_gain_db reads lower than the step's static error suggests. The second calculations below give the figures.

## Noise

benches/noise.sp runs .noise at the output of an ideal CR-RC2 shaper driven from `out`. The shaper is a differentiator and two integrators of 0.5 us each, built of voltage-controlled sources, 1 pF capacitors and noiseless 500 kohm resistors, so that only the CSA's noise counts. Its step response peaks 1 us after the step at 2/e^2 of it. The deck integrates the output noise from 10 Hz to 1 GHz, then shapes a 1 fC step in a transient of the same deck for the signal, and prints these figures.

| Figure | Meaning |
|---|---|
| noise_uv | the shaper's output noise, in uV rms |
| shaper_peak_mv, shaper_peak_ns | the shaped 1 fC step's peak and its time after the charge |
| enc_e | noise_uv over the 1 fC peak, in electrons |

The kit's models give a fully conducting nfet_g5v0d10v5 negative thermal noise. The bench adds no such device, and tests/noise_csa.test checks that no device of the noise deck at tt gives negative or undefined noise. tests/noise.test runs the bench unchanged on a stand-in of ideal elements. The shaped step peaks at 10.8261 mV 1000.00 ns after the charge, against 10.8268 mV at 1000 ns by hand, and a series resistor's thermal and 1/f noise give the ENC of the closed-form integrals within 0.02 %. The sign-off in the `bash .ci/run` at commit 9f18de9 gives these figures.

| Corner | enc_e | noise_uv | shaper_peak_mv |
|---|---|---|---|
| tt | 33.83 | 58.45 | 10.784 |
| tt_cold | 32.62 | 56.32 | 10.777 |
| tt_hot | 35.54 | 61.44 | 10.789 |
| ss_cold | 33.44 | 48.07 | 8.971 |
| ss_hot | 36.56 | 52.63 | 8.984 |
| ff_cold | 31.95 | 66.95 | 13.079 |
| ff_hot | 34.66 | 72.68 | 13.090 |
| sf_cold | 32.76 | 56.57 | 10.778 |
| sf_hot | 35.67 | 61.67 | 10.793 |
| fs_cold | 32.47 | 56.06 | 10.776 |
| fs_hot | 35.41 | 61.16 | 10.780 |
| ss_cold_3v0 | 33.42 | 48.03 | 8.970 |
| ff_hot_3v0 | 34.66 | 72.69 | 13.090 |
| ff_hot_3v6 | 34.66 | 72.67 | 13.088 |
| ss_cold_3v0_low | 31.57 | 66.12 | 13.071 |
| ss_hot_low | 34.44 | 72.23 | 13.089 |

The ENC is 36.56 e at worst, at ss_hot, against the 200 e of the enc row and the 150 e of the enc_low stretch row. The 30 mismatch samples give 33.77 to 33.93 e.

M1 is not the main source. At tt the mirror reference gives 78 % of the output noise power, M4 13 % and M1 7 %, as tests/noise_csa.test reads from the .noise summary. The reference diode's white noise reaches M4's gate and is multiplied by the mirror's ratio of 100 units to 5, so at `out` it is about 20 times M4's own. The bench's reference current is an ideal source. The reference current of a chip adds its own noise through the same ratio, and a block that needs a lower ENC would filter the mirror's gate.

### Transient noise

`make trnoise` runs checks/trnoise.tcl, and `make check` runs it before the sign-off. The check moves the detector's ground side onto a series voltage source and runs .noise at tt on the schematic, with the noise bench's elements and the options of signoff/csa.toml, for the input-referred density. It fits a white and a 1/f part to that density from 1 kHz to 30 MHz, each point weighted by the shaped noise it carries, and sizes one white and one 1/f trnoise source from the fit. A transient of 1 ms with these sources in the same place and no charge then gives the RMS at the shaper's output after its first 20 us. The check prints both RMS values and their ratio, and fails outside 0.85 to 1.15. Its run in the `bash .ci/run` at commit 9f18de9 gave these figures.

| Figure | Value |
|---|---|
| .noise at the shaper's output | 58.45 uV |
| Fit | 5.974e-16 V^2/Hz white and 6.921e-10 V^2 over f |
| Sources | trnoise(1.728e-4 10n 0 0) and trnoise(0 10n 1 4.663e-5) |
| Transient RMS | 57.71 uV |
| Ratio | 0.987 |

ngspice-45 seeds trnoise from its process id and ignores `.option seed` and `setseed`. The check therefore runs the transient with `unshare --user --map-root-user --pid --fork`, as the first process of its own process namespace, whose id is always 1, so every run draws the same sequence. A 1 ms run reads the RMS to about 2.4 % at one sigma. The fit leaves a weighted residual of 23 %, because the mirror reference's noise is filtered at the mirror's gate and falls faster than 1/f between about 100 kHz and 1 MHz. Through the shaper the fit gives 0.973 of the .noise RMS. tests/trnoise.test holds the window just inside and just past both limits, the sizing of each source against the shaper's closed-form integrals, the fit of a synthetic density within 1 %, and a resistor network whose sources, sized twice too large, fail the comparison.

## Step results by corner

The worst figure of each row stands in section Results after extraction. The step bench on the merged extraction gave these figures at each corner in `signoff sim signoff/csa.toml step` on commit 9e47c4f, the same as its sign-off run.

| Corner | Gain over 1, 10, 25 fC (mV/fC) | Static error over 1, 10, 25 fC (%) | settle_ns | cf_eff_ff |
|---|---|---|---|---|
| tt | 39.13 to 39.24 | 0.123 to 0.133 | 109.1 | 25.53 |
| tt_cold | 39.13 to 39.22 | 0.115 to 0.127 | 101.2 | 25.52 |
| tt_hot | 39.11 to 39.26 | 0.138 to 0.163 | 120.7 | 25.53 |
| ss_cold | 34.14 to 34.21 | 0.095 to 0.103 | 111.8 | 29.26 |
| ss_hot | 34.13 to 34.24 | 0.116 to 0.127 | 144.2 | 29.27 |
| ff_cold | 44.78 to 44.89 | 0.142 to 0.155 | 122.2 | 22.30 |
| ff_hot | 44.76 to 44.93 | 0.167 to 0.212 | 142.9 | 22.30 |
| sf_cold | 39.13 to 39.22 | 0.113 to 0.124 | 101.2 | 25.52 |
| sf_hot | 39.12 to 39.27 | 0.133 to 0.143 | 120.3 | 25.53 |
| fs_cold | 39.13 to 39.22 | 0.116 to 0.131 | 101.1 | 25.52 |
| fs_hot | 39.10 to 39.22 | 0.148 to 0.216 | 121.2 | 25.53 |
| ss_cold_3v0 | 34.14 to 34.21 | 0.096 to 0.106 | 86.4 | 29.26 |
| ff_hot_3v0 | 44.76 to 44.93 | 0.175 to 0.212 | 144.8 | 22.30 |
| ff_hot_3v6 | 44.76 to 44.93 | 0.164 to 0.217 | 141.9 | 22.30 |
| ss_cold_3v0_low | 44.79 to 44.89 | 0.120 to 0.140 | 129.2 | 22.30 |
| ss_hot_low | 44.78 to 44.94 | 0.144 to 0.157 | 138.8 | 22.30 |

The last two corners are the crossings of design review finding S1, ss at -20 C and 3.0 V and ss at 85 C, both with low capacitors and resistors. signoff/csa.toml keeps them as corners, so every row runs there.

![Charge step at tt](csa/step_tt.png)

The plot shows the step of the merged extraction at tt over its first 400 ns, made by `make plots`.

## Second calculations at tt

tests/step_csa.test runs benches/step.sp unchanged on the schematic at tt with the kit's models and the options of signoff/csa.toml, as signoff does. The figures below are from its run in the clean clone's `bash .ci/run`.

| Figure | Bench | Second calculation | Difference | Allowed |
|---|---|---|---|---|
| cf_eff_ff against the AC curve | 25.1125 fF from the held staircase | 25.1119 fF, the capacitance of a 100 kHz AC run at each held level, integrated by trapezoids from 0 V | +0.003 % | 0.3 % |
| cf_eff_ff against the kit's MIM terms | 25.113 fF | 25.100 fF, ca (W + dw)(L + dw) for two 2.355 um units, 22.184 fF of area and 2.916 fF of perimeter | +0.012 fF, the part that Mf and the rest of the schematic add at 1 V, with no wiring | 3 % |
| Gain at 1 fC against 25 fC | 39.9045 mV/fC | 39.7794 mV/fC | +0.315 % | 1 % |
| settle_ns against meas | 101.612 ns from the post script | 101.602 ns, the last crossing of the band found by ngspice's meas on its own time-averaged line fit in the same deck | 0.010 ns | 1 ns |

The AC curve leaves out the point at exactly 0 V, where the kit's model reads high, and takes the first level's capacitance down to zero. The held curve gives Q_fb(40 mV) = 1.00141 fC and the AC curve 1.00118 fC. The deck prints meas's reading as settle_meas_ns at every corner. Over the 16 corners it lies within 0.02 ns of settle_ns, and over the samples only sample 11 differs, for the reason given under the plot.

The loop and noise figures have second calculations of their own. tests/step_csa.test runs the probe at tt for the static error. tests/loop_csa.test runs the probe and an AC run of the closed loop, where the supply bench's unit current drives `in`. tests/noise_csa.test runs benches/noise.sp unchanged at tt, reads the operating point and each device's share of the noise, and runs M1 alone at its bias for its 1/f noise. The figures below are from their runs in the `bash .ci/run` at commit 9f18de9.

| Figure | Bench | Second calculation | Difference | Allowed |
|---|---|---|---|---|
| ugf_mhz against the closed-loop bandwidth | 9.851 MHz, so 15.339 MHz with the tutorial's ratio of 1.557 | 13.067 MHz, where abs(v(out)) times the frequency falls 3 dB below its value at 100 kHz | -14.8 % | 25 % |
| ugf_mhz against a two-pole loop | 12.928 MHz, 9.851 MHz times 1.3123, the ratio of a two-pole loop with this pm_deg and loop_gain_db | 13.067 MHz | +1.1 % | 5 % |
| static_error_pct against 1/(1+T0) | 0.099, 0.103 and 0.104 % at 1, 10 and 25 fC | 0.181 %, with T0 = 550.6 from loop_gain_db | a factor of 1.74 to 1.84 | a factor of 1.5, missed |
| static_error_pct against 1/(1+T0) at the feedback factor of 1 MHz | 0.099 to 0.104 % | 0.090 %, with T0 = 1104.8, 550.6 scaled by the feedback factors at 1 MHz and 1 kHz | a factor of 1.09 to 1.15 | a factor of 1.5 |
| enc_e against M1 alone | 33.83 e | 9.21 e, from M1's white noise with gamma 2/3 and its 1/f noise on 148.68 fF | +267 % | 25 %, missed |
| enc_e against M1 and the load mirror | 33.83 e | 34.93 e, with the white noise of M4 and the mirror reference added at the input | -3.2 % | 25 % |

The tutorial's table, IC Design Tutorial, section "How to estimate the closed loop bandwidth", gives a ratio of about 1.557 of the closed-loop bandwidth to the unity-gain frequency at a DC loop gain of 1000, for both of its columns, Q = 0.4 and Q = 1. A two-pole loop gives a ratio that depends on its Q. tests/loop_csa.test works it out as 1.5538 for Q = 0.7071, a margin of 65.5 degrees, and as 1.3123 for the probe's margin of 77 degrees. The table's ratio of 1.557 fits the Butterworth loop rather than either column, and the CSA's closed loop follows the two-pole ratio at its own margin.

The static error misses the factor of 1.5 because the probe reads T0 at 1 kHz. There the cascode node moves 23 times as far as `in`, and `in` carries 340 fF besides Cf, against 157 fF at 1 MHz. The step's fit window of 1 to 3 us sees the smaller capacitance, so the step's static error is near the 0.090 % that the feedback factor of 1 MHz gives. The case stays in tests/step_csa.test as a listed miss, static-loop.

The hand ENC takes the white density 4kT gamma/gm with gamma = 2/3 and gm from the operating point, M1's 1/f density K/f at 318 kHz, the shaper's centre, from a deck of M1 alone, and the input capacitance as the 100 fF detector, Cf from the kit's MIM terms and M1's cgg. Through the CR-RC2 shaper a white density S gives S/(32 tau) and K/f gives K/4, and the peak of a step Q/Cf is 2/e^2 of it. M1 alone gives 9.21 e, a listed miss, noise-hand-input, because the mirror reference and M4 give 91 % of the noise power. With the mirror's white noise referred to the input as 4kT gamma gm4 (1 + gm4/gm0)/gm1^2, the hand ENC is 34.93 e, within 3.2 % of the bench.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, after which `make` builds again what the patch touches: the schematic netlist and the merged extraction for a patch of the sizes, the layout and the merged extraction for a patch of cells/csa.tcl. The results are from `signoff run signoff/csa.toml` in `bash .ci/run` on a clean clone of commit 9e47c4f, on the merged extraction, where the faults took 262 s.

| Fault | Patch | Check | Result |
|---|---|---|---|
| half_cf | one Cf unit instead of two | spec:charge_gain | caught, 53.71 to 66.40 mV/fC over the 48 values |
| half_cf_mismatch | the same patch | spec:charge_gain_mc | caught, 59.66 to 60.11 mV/fC on the 30 samples |
| short_input | M2 from 4 um to 0.5 um, the stacked pair at the kit's minimum L | spec:static_error | caught, 0.511 to 1.318 %, over 0.5 % at all 48 values |
| open_cascode_bias_lvs | the stub from M3's gate bus to the vcn track left out | lvs | caught, the layout has 19 nets against the schematic's 18, with vcn split |
| open_cascode_bias_gain | the same patch | checks/gain_check.tcl | caught, a gain outside 32 to 48 mV/fC at tt |
| vfb_beside_out | Mf drawn in the order s g d, its gate bus vfb beside its drain bus `out` | spec:settling | caught, 91.3 to 346.0 ns, over 150 ns at 6 of 16 corners |
| no_guard_ring_n | the n-tap ring around M1, M2 and Mf left out | checks/layout_check.tcl | caught, the n-tap ring is open or missing |
| no_guard_ring_p | the p-tap ring around their well left out | checks/layout_check.tcl | caught, the p-tap ring is open or missing |
| missing_dummy | the left end dummy of every row of a mirror of odd-finger units left out | checks/layout_check.tcl | caught, the first row ends on its left in a unit |

open_cascode_bias_gain runs as a command, because signoff's spec check refuses a project extraction that no longer matches the schematic, and the cut stub makes it so. checks/gain_check.tcl steps the merged extraction at tt with benches/step.sp and the post script, and fails when any gain leaves the charge_gain row's window, which it reads from the specification. tests/gain_check.test holds gains just inside and just past both limits in both orders, a garbled gain, a missing row and a missing netlist.

short_input was tried at all 14 corners of the specification on the schematic before its entry was written. M1 is at 0.5 um already, so the patch changes M2 alone. With half_cf the 25 fC step runs `out` into the load's headroom, so its 25 fC gain and static error show the clipping as well.

## Simulator options and rshunt

signoff/csa.toml sets reltol to 1e-5, abstol to 1e-16, gmin to 1e-15 and rshunt to 1e14. At a reltol of 1e-4 the 25 fC amplitude at ff_hot moved by 1 mV, 0.1 %, when the time step changed from 0.2 ns to 0.5 ns, and its static error read 0.241 % against 0.155 %. At 1e-5 the static errors lie within 0.021 points of those at 1e-6 with a charge tolerance of 1e-18, at tt, fs_hot, ff_hot and ss_cold_3v0_low, and the per-finger netlist below ran in about the same time at all three settings. These comparisons were scratch runs of the bench outside the repository.

tests/rshunt.test runs the operating point at tt with and without rshunt. Out minus in reads 0.509 mV with it and -0.011 mV without, a shift of 0.520 mV against the 1 mV limit.

## What is not done yet

The stretch rows static_error_fine, 0.217 % against 0.1 %, and area, 39,430 um2 against 20,000 um2, are missed. The schematic alone misses the gain window, because 8.54 fF of Cf is the layout's `in` to `out` wiring (section Results after extraction). The corner crossing study is not written beyond the two S1 crossings. The gm-C shaper, the Verilog-A model and the datasheet are not written yet.

## Run time

`bash .ci/run` on a clean clone of commit 9e47c4f, with an empty HOME and limited to two cores with taskset, took 12 min 2 s, and `signoff run` in it ended SIGNOFF PASS with every bench on the merged extraction. The spec check took 157 s and the faults 262 s of it, and drc, lvs and pex about 8 s each. One step run on the merged extraction at ss_cold_3v0 took 6.8 s on one core in `signoff sim` on the same commit. That run reported 912 passed and 13 failed, one of them merged-step, which was not yet listed as a miss and so failed the run. At commit a6786c0, before this layout, the run took 10 min 30 s.

One step run takes 3.6 s on the schematic at tt in tests/step_csa.test. A scratch copy of the schematic netlist with every finger as its own device, 321 devices in all and without wiring, was written outside the repository to time the bench as the extracted netlist will run it (design review L3). At ss_cold_3v0 on one core it took 45.4 s against 3.4 s for the schematic. In a run of that copy at a reltol of 1e-4 with ngspice's timer between analyses, the 25 fC transient took 43 % of the analysis time, the five other transients 48 %, the staircase 7 % and the DC sweeps 2 %.
