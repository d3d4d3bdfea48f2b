# The CSA schematic

The charge-sensitive amplifier is a PMOS common-source input M1 with its cascode M2, loaded by an NMOS cascode M3 on the mirror output M4, with the MIM array Cf and the subthreshold PMOS Mf from `in` to `out`. A positive charge into `in` moves `out` down by Q/Cf. xschem/csa.sch draws it from the library's symbols alone, and every size and unit count comes from design/csa_sizes.tcl, which sizing/size_csa.tcl writes (see the sizing guide). The only ideal elements are in the benches.

The figures on this page come from commit b205a74. The commands that made them are named with each table. The layout is not drawn yet, so every figure is of the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.3 V, 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| ibias | input | 0.5 uA sunk into the block from a source to vdd |
| in | input | detector node, 100 fF outside the block |
| out | output | charge output, 250 fF outside the block |

## The circuit

One NMOS mirror on `ibias` gives every current of the block. Its units are one 4/8 um finger of 0.1 uA each, 5 in the reference, 100 for M4, 2 for the cascode reference stack and 1 for the replica. The other bias currents are PMOS copies of the reference stack's current.

The cascode gate vcp comes from a stack of 0.2 uA, a triode top on a copy of M2 at M2's current per square, which sets the stack's lower node vcp_reference about one M1 drain drop below where M2's gate belongs. A PMOS level shift under it and a PMOS source follower of three times its size and current put vcp at the same level with a low impedance. Both have their body on their source. While the input slews, M1 turns off, its drain falls by about 0.3 V and M2's gate capacitance pulls vcp down with it. Each millivolt left on vcp moves the output by about 0.65 mV through M1's drain, so vcp must return within the settling time. In flat ngspice decks of the same devices, kept outside the repository, the stack alone recovered with a time constant near 115 ns, and the follower brings vcp back within about 60 ns of the charge.

The cascode gate vcn comes from a 0.2 uA PMOS copy of the reference stack into a 0.42/8 um NMOS diode over two 0.42/20 um devices in series. They hold M4's drain near 0.5 V, where M4's drain capacitance is small. With M4's drain near 0.3 V, the output swing moved vcn, and through M4's large drain capacitance it moved the mirror's gate, which recovers only in microseconds.

vcn, vcp_reference and the follower's gate `shift` each have a PMOS gate capacitance to vdd, 44 and twice 22 fingers of 4/8 um. Tying them to vdd rather than vss makes vcn rise with the supply, so M3 conducts during the ramp and the output starts from above its quiescent level.

The replica sets Mf's gate vfb. A copy of M1 of 5 fingers at 0.1 uA runs at a fiftieth of M1's density, so it sits about 0.2 V above `in`. Below it, 50 copies of Mf at 2 nA each set vfb. Mf then runs with that 0.2 V less on its gate than its copies and carries a few picoamperes, which gives Rf of several gigaohms. Every replica body and Mf's body are on vdd.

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

## Building and checking

| Command | What it does |
|---|---|
| `make build/netlist/csa.spice` | checks design/csa_sizes.tcl with xschem/csa_values.tcl, then netlists the schematic |
| `make margins` | runs the operating point at the 14 corners and writes build/csa/margins.csv and build/csa/levels.csv |
| `signoff sim signoff/csa.toml supply --schematic` | supply current and Rf at the 14 corners and on the 30 mismatch samples |
| `signoff sim signoff/csa.toml startup --schematic` | the start-up bench at the 14 corners |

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
| M1 | 0.187 V | 0.155 V | ff_cold |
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

M1 has the least room, 0.155 V at ff_cold. The output at rest is its highest at fs_hot, where M2 keeps 0.200 V.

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

The start-up bench ramps vdd from 0 V in 10 us and reports the largest distance of `out` from its quiescent level between 1.01 ms and 1.11 ms. `signoff sim signoff/csa.toml startup --schematic` gives 0.26 to 1.97 mV over the 14 corners, the most at ss_hot, against 10 mV. The project's row startup holds it at the corners.

## Simulator options and rshunt

signoff/csa.toml sets abstol to 1e-16, gmin to 1e-15 and rshunt to 1e14. tests/rshunt.test runs the operating point at tt with and without rshunt. Out minus in reads 0.509 mV with it and -0.011 mV without, a shift of 0.520 mV against the 1 mV limit.

## What is not done yet

The charge step, loop and noise benches are not written yet, so the gain, settling, static error, phase margin and noise rows are open in signoff/pending. The bias network was chosen by stepping 25 fC into flat ngspice decks of the same devices, which are not kept in the repository. The step bench of the next part will give those figures. The layout is not drawn yet, so every row is held against the schematic and stays pending for the layout.

## Run time

`bash .ci/run` on a clean clone of commit 37ec072, with an empty HOME and limited to two cores with taskset, took 1 min 23 s and ended with SIGNOFF OPEN and 557 passed, 10 failed (10 listed misses). The design has not changed since commit b205a74, whose figures this page gives.
