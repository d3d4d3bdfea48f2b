# The CSA schematic

The charge-sensitive amplifier is a PMOS common-source input M1 with its cascode M2, loaded by an NMOS cascode M3 on the mirror output M4, with the MIM array Cf and the subthreshold PMOS Mf from `in` to `out`. A positive charge into `in` moves `out` down by Q/Cf. xschem/csa.sch draws it from the library's symbols alone, and every size and unit count comes from design/csa_sizes.tcl, which sizing/size_csa.tcl writes (see the sizing guide). The only ideal elements are in the benches.

The figures on this page come from `bash .ci/run` on a clean clone of commit 2ee6c6a, limited to two cores, unless a table names another run. The commands that made them are named with each table. The layout is not drawn yet, so every figure is of the schematic.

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
| `signoff sim signoff/csa.toml step --schematic` | the charge step at the 14 corners, the two crossings of finding S1 and the 30 mismatch samples |
| `make plots` | steps the schematic at tt through signoff and draws doc/csa/step_tt.png with benches/step_plot.tcl |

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

## Results on the schematic

Made by `signoff run signoff/csa.toml` in the clean clone's `bash .ci/run`. The rows and their worst figures follow.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| charge_gain | 32 to 48 mV/fC | 48.45 mV/fC, and 33.12 at the other end | ff_hot_3v0, ss_hot | missed at the seven low-capacitor corners |
| settling | 150 ns | 137.6 ns | ss_cold_3v0_low | met |
| static_error | 0.5 % | 0.184 % | ff_hot_3v6, 1 fC | met |
| charge_gain_mc | 32 to 48 mV/fC | 39.67 to 40.10 mV/fC | samples 19 and 1 | met |
| settling_mc | 150 ns | 107.2 ns | sample 26 | met |
| static_error_mc | 0.5 % | 0.110 % | sample 5, 25 fC | met |
| static_error_fine (stretch) | 0.1 % | 0.184 % | ff_hot_3v6 | missed at 32 of 48 values |
| nonlinearity (stretch) | 1 % | 0.0125 % | ss_cold_3v0_low | met |

The gain over 48 mV/fC at the low-capacitor corners comes from the centring of Cf. The sizing centred it with 0.5 fF of `in` to `out` wiring that the schematic lacks. Cf is not re-centred on the schematic. It is re-centred on the extracted netlist once the layout exists, so charge_gain stays pending with its worst figure.

| Corner | Gain at 1, 10, 25 fC (mV/fC) | Static error at 1, 10, 25 fC (%) | settle_ns | cf_eff_ff |
|---|---|---|---|---|
| tt | 39.90, 39.79, 39.78 | 0.099, 0.103, 0.104 | 101.6 | 25.11 |
| tt_cold | 39.88, 39.79, 39.78 | 0.091, 0.094, 0.104 | 77.8 | 25.11 |
| tt_hot | 39.93, 39.77, 39.77 | 0.131, 0.126, 0.115 | 118.8 | 25.11 |
| ss_cold | 33.20, 33.14, 33.13 | 0.069, 0.073, 0.083 | 88.7 | 30.16 |
| ss_hot | 33.24, 33.13, 33.12 | 0.098, 0.100, 0.093 | 112.4 | 30.16 |
| ff_cold | 48.39, 48.28, 48.27 | 0.121, 0.125, 0.133 | 102.0 | 20.69 |
| ff_hot | 48.45, 48.25, 48.26 | 0.180, 0.164, 0.147 | 115.3 | 20.69 |
| sf_cold | 39.88, 39.79, 39.78 | 0.088, 0.093, 0.103 | 77.6 | 25.11 |
| sf_hot | 39.94, 39.78, 39.78 | 0.112, 0.117, 0.110 | 119.3 | 25.11 |
| fs_cold | 39.88, 39.79, 39.78 | 0.095, 0.098, 0.105 | 78.0 | 25.11 |
| fs_hot | 39.90, 39.76, 39.76 | 0.176, 0.143, 0.123 | 118.0 | 25.12 |
| ss_cold_3v0 | 33.20, 33.13, 33.13 | 0.071, 0.076, 0.088 | 88.1 | 30.16 |
| ff_hot_3v0 | 48.45, 48.25, 48.25 | 0.181, 0.166, 0.154 | 117.7 | 20.69 |
| ff_hot_3v6 | 48.45, 48.25, 48.26 | 0.184, 0.163, 0.144 | 114.5 | 20.69 |
| ss_cold_3v0_low | 48.40, 48.29, 48.27 | 0.094, 0.107, 0.139 | 137.6 | 20.69 |
| ss_hot_low | 48.45, 48.27, 48.27 | 0.131, 0.131, 0.124 | 113.7 | 20.69 |

The last two corners are the crossings of design review finding S1, ss at -20 C and 3.0 V and ss at 85 C, both with low capacitors and resistors. signoff/csa.toml keeps them as corners, so every row runs there. ss_cold_3v0_low swings `out` from 1.90 V down to 0.69 V and settles slowest. No row misses at a corner or crossing for any cause but the schematic's missing wiring, so the sizing was not changed.

![Charge step at tt](csa/step_tt.png)

The plot shows the step at tt over its first 400 ns, made by `make plots`. The 25 fC output undershoots its final value by 0.102 % at 99 ns. That dip sets settle_ns, because it reaches just past the 0.1 % band. Where a corner or sample leaves the dip just inside the band, settle_ns falls to the first entry into the band, about 16 ns earlier. On mismatch sample 11 the dip reaches 0.10004 %. The post script there reads 100.0 ns and the deck's own meas of the band exit reads 83.6 ns, because the two fits differ by a fraction of a microvolt. After the dip a tail of 0.03 % decays over microseconds, and the line fit takes part of it as droop.

## Second calculations at tt

tests/step_csa.test runs benches/step.sp unchanged on the schematic at tt with the kit's models and the options of signoff/csa.toml, as signoff does. The figures below are from its run in the clean clone's `bash .ci/run`.

| Figure | Bench | Second calculation | Difference | Allowed |
|---|---|---|---|---|
| cf_eff_ff against the AC curve | 25.1125 fF from the held staircase | 25.1119 fF, the capacitance of a 100 kHz AC run at each held level, integrated by trapezoids from 0 V | +0.003 % | 0.3 % |
| cf_eff_ff against the kit's MIM terms | 25.113 fF | 25.100 fF, ca (W + dw)(L + dw) for two 2.355 um units, 22.184 fF of area and 2.916 fF of perimeter | +0.012 fF, the part that Mf and the rest of the schematic add at 1 V, with no wiring | 3 % |
| Gain at 1 fC against 25 fC | 39.9045 mV/fC | 39.7794 mV/fC | +0.315 % | 1 % |
| settle_ns against meas | 101.612 ns from the post script | 101.602 ns, the last crossing of the band found by ngspice's meas on its own time-averaged line fit in the same deck | 0.010 ns | 1 ns |

The AC curve leaves out the point at exactly 0 V, where the kit's model reads high, and takes the first level's capacitance down to zero. The held curve gives Q_fb(40 mV) = 1.00141 fC and the AC curve 1.00118 fC. The deck prints meas's reading as settle_meas_ns at every corner. Over the 16 corners it lies within 0.02 ns of settle_ns, and over the samples only sample 11 differs, for the reason given under the plot.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, after which `make build/netlist/csa.spice` netlists the schematic again.

| Fault | Patch | Row | Result in the clean clone's sign-off |
|---|---|---|---|
| half_cf | one Cf unit instead of two | charge_gain | open. The row fails without the fault too, so signoff cannot count a catch. With the fault the gain reads 63.5 to 96.7 mV/fC over the 16 corners. |
| half_cf_mismatch | the same patch | charge_gain_mc | caught, 77.60 to 80.10 mV/fC on the 30 samples |
| short_input | M2 from 4 um to 0.5 um, the stacked pair at the kit's minimum L | static_error | caught, 0.41 to 1.10 % over the 16 corners, over 0.5 % at all but ss_cold and ss_cold_3v0 |

short_input was tried at all 14 corners of the specification before its entry was written. M1 is at 0.5 um already, so the patch changes M2 alone, and the static error rises above the limit at 12 of the 14 corners. With half_cf the 25 fC step runs `out` into the load's headroom at most corners, so its 25 fC gain and static error show the clipping as well.

## Simulator options and rshunt

signoff/csa.toml sets reltol to 1e-5, abstol to 1e-16, gmin to 1e-15 and rshunt to 1e14. At a reltol of 1e-4 the 25 fC amplitude at ff_hot moved by 1 mV, 0.1 %, when the time step changed from 0.2 ns to 0.5 ns, and its static error read 0.241 % against 0.155 %. At 1e-5 the static errors lie within 0.021 points of those at 1e-6 with a charge tolerance of 1e-18, at tt, fs_hot, ff_hot and ss_cold_3v0_low, and the per-finger netlist below ran in about the same time at all three settings. These comparisons were scratch runs of the bench outside the repository.

tests/rshunt.test runs the operating point at tt with and without rshunt. Out minus in reads 0.509 mV with it and -0.011 mV without, a shift of 0.520 mV against the 1 mV limit.

## What is not done yet

The loop and noise benches are not written yet, so the phase margin and noise rows are open in signoff/pending. The layout is not drawn yet, so every row is held against the schematic and stays pending for the layout. The corner crossing study is not written beyond the two S1 crossings.

## Run time

`bash .ci/run` on a clean clone of commit 2ee6c6a, with an empty HOME and limited to two cores with taskset, took 4 min 38 s and ended with SIGNOFF OPEN and 603 passed, 10 failed (10 listed misses). The spec check took 98 s and the faults 118 s of it.

One step run takes 3.6 s on the schematic at tt in tests/step_csa.test. A scratch copy of the schematic netlist with every finger as its own device, 321 devices in all and without wiring, was written outside the repository to time the bench as the extracted netlist will run it (design review L3). At ss_cold_3v0 on one core it took 45.4 s against 3.4 s for the schematic. In a run of that copy at a reltol of 1e-4 with ngspice's timer between analyses, the 25 fC transient took 43 % of the analysis time, the five other transients 48 %, the staircase 7 % and the DC sweeps 2 %.
