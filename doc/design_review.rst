Design review
=============

The plan of the CSA was read for failures before design work began, and a second reading followed. This table keeps what each case was, how bad it is, what the project does about it and which test or run covers it. Where that part is not built yet, the row says so, and the issue that builds the part adds the test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 8 uA in M1, 0.1 % settling at 25 fC misses 150 ns at the hot corners, because slewing alone takes about 36 ns and a longer M1 lowers the feedback factor faster than it raises gm.
     - high
     - M1 gets 10 uA and the bias network 1.2 uA. The sizing splits the settling time into slewing and linear settling at 60 degrees of phase margin, picks M1 for the largest gm times feedback factor, sizes at the hot corners and stops when no size reaches the requirement.
     - Built. sizing/size_csa.tcl splits the budget with the extracted wiring and stops when no M1 candidate settles within the row (tests/sizing.test, with a weak device's tables). The drawn CSA's merged extraction settles in 86.4 to 144.8 ns over the 16 corners and 105.6 to 112.0 ns over the 30 samples (doc/csa.md). The check of the sized core with ideal bias and the same wiring settles in 164 to 181 ns, and the sizing's own prediction is 32 to 34 % short of that check, a listed miss (doc/sizing.md).
   * - R2
     - The MIM edge term spreads small units by more than the 1.5 ratio that the 32 to 48 mV/fC window allows, so the gain leaves the window at the ff corners.
     - high
     - Cf is two large units of about 2.4 um, whose spread fits the window, and the sizing centres Cf including the in to out wiring near 25.6 fF.
     - Built. The sizing centres two 1.910 um units with the 8.54 fF of measured wiring at 22.29 to 29.25 fF, a gain of 34.19 to 44.87 mV/fC, and tests/sizing.test runs the centring with the corners in both orders and with windows just wider and just narrower than the spread. After extraction charge_gain reads 34.13 to 44.94 mV/fC (section L1).
   * - R3
     - Shortening M1 alone to 0.5 um hardly moves the static error, because the cascode M2 shields M1's output resistance, so the short_input fault may not fail.
     - high
     - Sizes follow the specification alone. The patch shortens M1, and M2 too where they share one L, and is tried at all corners. If it stays inside the limit, it is kept and its miss is listed with its figures.
     - Built on the schematic. The sizing put M1 at 0.5 um and M2 at 4 um, so tests/faults/short_input.patch shortens M2 from 4 um to 0.5 um. Tried at all 14 corners, it raises the static error to 0.41 to 1.10 %, over 0.5 % at 12 of them, and the fault entry short_input is caught by spec:static_error in `bash .ci/run` at commit 2ee6c6a (doc/csa.md).
   * - R4
     - A check for any closed tap ring around M1 passes when one of its two rings is removed, because the other still surrounds it.
     - medium
     - The layout check tests each ring by layer and net, the n-tap loop on vdd inside the well and the p-tap loop on vss outside it, and M1's well gets a tie of its own.
     - Built. checks/layout_check.tcl finds M1 by its gate net in the flat extraction, and checks a closed n-tap loop on vdd inside M1's n-well and a closed p-tap loop on vss outside it, each on its own layers and net. The input pair keeps a tap under its source rail as the well's own tie. The faults no_guard_ring_n and no_guard_ring_p leave out one ring each and are caught by the check, as is missing_dummy. tests/layout_check.test fails an n-tap ring cut by one grid step on either side and a cut p-tap ring (doc/csa.md, section Layout check).
   * - R5
     - Mf carries picoamperes, so an rshunt of 1e12 ohm or the default gmin moves the quiescent output and the recovery slope.
     - medium
     - signoff/csa.toml sets gmin to 1e-15 and rshunt to 1e14.
     - Partly built. tests/rshunt.test runs the CSA schematic at tt with the options of signoff/csa.toml and again without rshunt. At commit b205a74 out minus in reads 0.509 mV with rshunt and -0.011 mV without, a shift of -0.520 mV against the 1 mV limit. The recovery slope is not tested yet.
   * - R6
     - Cf_eff read at zero VDS across Mf includes Mf's steep capacitance, so a tiny loop-gain error reads as a large static error, and a long Mf makes the 1 fC gain differ from the 25 fC gain.
     - high
     - Cf_eff is measured with out held 0.5 V below in, where Mf is saturated, and Mf is at most 4 um long.
     - Built on the schematic. The measurement at 0.5 V was replaced by the held charge curve of finding D1, and Mf is 0.42/4 um. tests/step_csa.test at tt gives 39.9045 mV/fC at 1 fC against 39.7794 mV/fC at 25 fC, +0.315 % against 1 %, and cf_eff_ff of 25.113 fF against 25.100 fF from the kit's MIM terms, so Mf adds 0.012 fF at 1 V. Over the 16 corners the two gains differ by 0.41 % at most, at ff_hot_3v0 (doc/csa.md).
   * - R7
     - Through the loop probe, Mf's DC path makes the feedback factor 1 at DC, so the loop gain at very low frequency is far too high for the static-error comparison.
     - medium
     - The probe copy puts a very large inductor in series with Mf's moved terminal and reads the loop gain at 1 kHz.
     - Built on the schematic. checks/probe.tcl puts a 1e15 H inductor in series with Mf's moved terminal and reads loop_gain_db at 1 kHz. In tests/probe.test a two-pole network of ideal elements with a 1 GOhm Mf reads 59.644 dB at 1 kHz, its hand value without Mf. In `bash .ci/run` at commit 9f18de9 the probe gives T0 = 550.6 at tt, so 1/(1+T0) is 0.181 % against the step's 0.099 to 0.104 %, a factor of 1.74 to 1.84 and past the 1.5 allowed, a listed miss. At 1 kHz the cascode node moves 23 times as far as in, so M1's gate-drain capacitance loads in with 340 fF besides Cf, against 157 fF at 1 MHz, and the step's fit window sees the smaller. T0 scaled to the feedback factor of 1 MHz gives 0.090 %, within a factor of 1.15 of the step (doc/csa.md).
   * - S1
     - The worst output headroom, slow and cold at 3.0 V with low capacitors, is never run with a charge. The specification's ss_cold_3v0 has high capacitors, so its swing is smaller, and the planned corner study runs only the supply bench.
     - high
     - The corner study runs the step bench at every crossing, ss at -20 C and 3.0 V with low capacitors and ss at 85 C with low capacitors among them. A miss there is mended and the crossing kept as a corner of the project's configuration.
     - Built on the schematic for the two named crossings, which signoff/csa.toml keeps as the corners ss_cold_3v0_low and ss_hot_low, so every row runs there. The step bench settles in 137.6 and 113.7 ns there, with static errors of at most 0.139 and 0.131 %, at commit 2ee6c6a. The study of the other crossings is not written yet (pending row study:corner_crossings).
   * - S2
     - A second mirror cell on ibias adds a second reference diode and halves the current of the first, and no generator draws a single transistor with its own source.
     - high
     - The mirror takes a list of unit counts, the reference first, that share one reference. grove::transistor draws a single transistor with free gate, drain, source and body.
     - The mirror now takes one list of unit counts with the reference first, in one or more rows, common-centroid over the whole array. tests/mirror_sim.test simulates tc_mirror_n, units {5 20 4 2} of one 4/8 um finger in 3 rows, with 0.5 uA into ref, and its outputs give 2.014, 0.403 and 0.201 uA in `bash .ci/run` at commit 37ec072. It also simulates two mirror cells on one reference, where each takes half of it. The CSA uses one mirror3_n with units {5 100 2 1} for the reference, M4, the cascode reference stack and the replica, and its M4 carries 9.950 uA at tt (doc/csa.md). tests/layout_magic.test counts the transistor's drawn devices and checks that its end dummies are shorted to b, and tc_transistor passes signoff's LVS.
   * - S3
     - If static_error_pct is the signed shortfall from Q/Cf_eff, a gain that is too high prints a negative error and passes the 0.5 % maximum.
     - medium
     - static_error_pct is the absolute deviation from Q/Cf_eff at each charge.
     - Built. benches/step.tcl takes the absolute deviation, and tests/step.test reads a step 0.51 % too large and one 0.51 % too small as 0.51 %, and 0.49 % each way as 0.49 %.

Review of the changed plan
--------------------------

The feasibility run changed the current budget, the mirror's interface, the replica and the start-up requirement, and a further reading of the changed plan gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Mf's capacitance between in and out near zero VDS makes a fixed Cf_eff wrong for small steps, so a 1 fC step reads too large and a higher loop gain makes the static error worse.
     - high
     - static_error_pct is ``|Q_fb(V) - Q| / Q``, with the feedback network's charge curve held quasi-statically on the stepped instance (findings D1 and D2).
     - Built on the schematic. The static error at 1 fC is 0.099 % at tt and at most 0.184 % over the 16 corners, and the 1 fC and 25 fC static errors at tt are 0.099 and 0.104 % (doc/csa.md).
   * - C2
     - A replica of Mf at the same density as M1 gives Rf of only a few megaohms, far below the 2 GOhm that Rf Cf of 50 us needs.
     - high
     - The replica runs a copy of M1 at a fiftieth of M1's density over 50 copies of Mf, so Mf carries picoamperes. The supply bench prints rf_gohm, and the project's rows hold it at 2 GOhm or more at every corner and sample.
     - Built on the schematic. signoff sim of the supply bench gives 6.97 to 12.69 GOhm over the 14 corners and 6.89 to 22.28 GOhm over the 30 mismatch samples, so Rf Cf is at least 173 us (doc/csa.md). After extraction the rows read 7.09 GOhm and 5.77 GOhm at worst and are met (doc/csa.md, section Results after extraction).
   * - C3
     - With M1 already at the kit's shortest L, the short_input patch changes nothing unless it shortens M2 too.
     - high
     - The patch shortens the stacked pair, M1 and M2, and is tried at all corners. If it still passes, it stays as a listed miss.
     - Built on the schematic. The patch shortens M2, the fault is caught at 12 of the 14 corners, and the result is in row R3.
   * - C4
     - vfb starts near vdd when the supply ramps, which leaves in without a DC path until the replica pulls vfb down, and the circuit has only one DC solution, so no rule keyed to a zero-current state fires.
     - medium
     - A start-up bench ramps vdd in 10 us and requires out within 10 mV of its quiescent level 1 ms after the ramp, at every corner. A start-up device or a pull-down on vfb is added where that is missed.
     - Built on the schematic. The start-up bench gives 0.26 to 1.97 mV at 1 ms over the 14 corners without a start-up device. In flat decks of the same devices, a 4 pF capacitor from vcn to vss left out at 1.05 V for over a millisecond at ff, 85 C and 3.6 V, because M3 turned on late and in had charged high. The capacitors therefore go to vdd, so vcn rises with the supply.
   * - C5
     - The feasibility run drew 11.91 uA at ff_hot, and one more mirror unit would pass 12 uA.
     - medium
     - The budget is stated at the worst corner, a new branch is paid from the cascode bias or from M1, and a start-up device draws no static current.
     - Built on the schematic. The bias network draws 1.6 uA with the reference, and signoff sim gives 11.516 to 11.586 uA over the corners at 3.3 V and at most 11.787 uA over the mismatch samples. The follower's 0.6 uA was paid by running the two stacks at 0.2 uA each, against the plan's 0.9 uA for both. The block has no start-up device (doc/csa.md).

Review of the drawn schematic and the layout step
-------------------------------------------------

The charge step of the drawn schematic and the CSA's cells drawn with the library gave seven more cases. D1 and D2 are built. The primitive options that the layout cases need are built, and the CSA's layout is drawn and signed off on its merged extraction, where L5 stays partly open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 100 ns ramp of out reads the feedback charge of small steps too high, because the internal nodes still carry displacement current 3 ns into the ramp.
     - high
     - Q_fb is read quasi-statically, with out held at levels 2 mV apart up to 40 mV and coarser up to 1.6 V, each held until the internal nodes settle, and a second method agrees at tt.
     - Built on the schematic. benches/step.sp holds each level for 195 or 295 ns and takes Mf's DC current out of the charge. tests/step_csa.test compares cf_eff_ff with a 100 kHz AC curve at the same levels, 25.1125 against 25.1119 fF, +0.003 % against 0.3 %, and Q_fb(40 mV) reads 1.00141 against 1.00118 fC, at commit 2ee6c6a.
   * - D2
     - A second CSA instance for the charge curve draws its own mismatch, so the static error on mismatch is read against another circuit.
     - high
     - The curve is taken on the stepped instance, with in and out held through resistors that the deck switches with alter.
     - Built on the schematic. static_error_mc reads 0.095 to 0.110 % over the 30 samples, and cf_eff_ff spreads from 24.99 to 25.18 fF with each sample's own MIM draw (doc/csa.md).
   * - L1
     - The in to out coupling of the drawn cells is about 2.1 fF, not the 0.5 fF that Cf was centred on.
     - high
     - The wiring term is measured on the extracted netlist and Cf is re-centred there.
     - Built. checks/wiring.tcl (`make wiring`) writes design/csa_wiring.tcl from cf_eff_ff of the merged extraction less that of the schematic at tt, 8.54 fF, and sizing/size_csa.tcl centres Cf on it, two plates of 1.910 um. The term grew from 2.77 fF because the input pair's order g d m gc puts `in` beside `out`, which takes `in` away from vcp (section L2). tests/wiring.test holds the committed file within 1 % of the built one, and tests/wiring_extracted.test compares the term with the extraction's in to out coupling within 2 %. After extraction charge_gain reads 34.13 to 44.94 mV/fC over the 16 corners (doc/csa.md, section Results after extraction).
   * - L2
     - The drawn cells load out, in and M4's drain enough to use up the settling margin.
     - high
     - Bus orders keep the named nodes apart, and the extracted capacitances go into the sizing's settling budget.
     - Built. The layout puts M4's drain behind a vss shield bus in the mirror, draws the mirror below M3 so that no stub crosses its gate, puts ibias and vfb at the bottom of the channel where `out`'s stubs from above never cross them, and orders the buses of M1 and M2, Mf and M3 as doc/csa.md gives. vcn takes 66 bypass fingers rather than 44 against the 29 fF that M4's drain strips put on the mirror's gate. The sizing and `make core-check` take the wiring of `in`, `out` and M4's drain from design/csa_wiring.tcl. After extraction settling reads 86.4 to 144.8 ns over the 16 corners, ff_hot_3v0 the worst, and 105.6 to 112.0 ns over the 30 samples (doc/csa.md). The core check with ideal bias and the same wiring settles in 164 to 181 ns, a disagreement that is not isolated (doc/sizing.md).
   * - L3
     - Re-simulating the per-finger extracted netlist overruns the sign-off budget.
     - high
     - One transient a charge, one held staircase, and the extracted step run timed before the bench is fixed.
     - Built. The sign-off runs on Magic's extraction with identical parallel fingers merged, 36 devices (checks/merge_fingers.tcl, signoff's extracted key), whose step at tt lay within 0.075 % of the per-finger netlist's in every figure but inl_pct, a near-zero figure 0.257 % apart and a listed miss, and took 4.8 s against 61.3 s (tests/merged_extracted.test in `bash .ci/run` at commit 9e47c4f). A step run on the merged extraction at ss_cold_3v0 took 6.8 s on one core at commit d5dcc1a, whose circuit differs from 9e47c4f only by the NMOS band's taps. In `bash .ci/run` on a clean clone of the same commit, limited to two cores, the spec check took 157 s and the faults 262 s, and the whole run 12 min 2 s.
   * - L4
     - No primitive ties a well to a net other than vdd.
     - medium
     - The ring or the transistor primitive takes the net of its well tie.
     - Built. grove::guardring takes the net of an n-tap ring, and a p-tap ring refuses any net but vss. tc_well passes signoff's drc, lvs, pex, lef and rebuilt, and tests/well_magic.test finds two wells one grid step inside 2.0 um failing nwell.8. The CSA's layout stands the level shift in a well on vcp_reference and the follower in a well on vcp, and passes signoff's drc and lvs.
   * - L5
     - The bare cells already exceed the 0.02 mm2 stretch area.
     - low
     - A gate-capacitor row for the bypass capacitors, and the area printed by signoff.
     - Partly built. The CSA's layout draws its bypass capacitors as gate-capacitor rows, 4645.5 um2 against 5975.4 um2 as transistors (tests/gatecap_magic.test), and tc_gatecap passes signoff's checks. The CSA takes 39,430 um2 in `bash .ci/run` at commit 9e47c4f, against the 20,000 um2 of the stretch row, which stays missed.
