==============================
harsigma design review record
==============================

1. Scope
========

The plan of harsigma was reviewed before design work by reviewers who had no
part in it and were given only the requirements and the plan. They worked
concrete cases by hand calculation and ideal-loop scripts, with no transistor
simulation, and reported only faults they could show. A second reading of the
plan against the specification, also without simulation, added the cases of
section 3. No limit of the specification was eased as a result.

2. Findings on the plan
=======================

Each finding below is given with its failing case, its severity, the fix taken
into the plan and the bench or run that covers it. "Pending" means the covering
part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PH2 feedthrough kick left out of the settling budget. With Cs1 = 2 pF,
       Cf1 = 10 pF and 0.53 pF of load, the bottom plates step 0.7 V per side
       and the output first moves 0.47 V per side the wrong way. An OTA of
       18 MHz and 10 V/us settles to 0.1 % in 129 ns to 148 ns, against 90 ns.
     - Breaks int1_settling at every corner
     - Budget recast as a charge budget from the kicked state (450 uS, 60 uA
       per side, PH2 switch constant of 1 ns or less, slew boosting allowed)
     - settle bench at every corner, which also prints int1_kick_v
   * - 2
     - Swing read on the waveform includes the kick. At half scale the kick
       takes v1 to 0.62 V to 0.73 V differential and the outputs leave the
       cascodes' range at ss_cold.
     - Breaks int1_swing if read on the waveform
     - Swing figures are the states sampled at the end of each phase; the
       continuous peak is printed apart as int1_peak_v
     - modulator bench (int1_swing_v, int2_swing_v, int1_peak_v)
   * - 3
     - More switches sit at mid-rail than the plan listed (CMFB, VCMO plate and
       local-path output switches). A 0.13 um NMOS there has -0.01 V to -0.09 V
       of overdrive at ss, -40 C, 1.14 V.
     - Costs margin, can break the common-mode rows
     - Switches chosen by voltage range; every leaf lists its switches with
       their ranges
     - cmfb bench at every corner. Crossing runs outside CI were made for
       bias, clockgen and comparator only; those of the other leaves are
       not made yet
   * - 4
     - No DC path for the summing nodes at power-up. A 1 us ramp lifts them to
       about 0.55 V through Cf1 and the integrators wake up with uncontrolled
       states, which moves the 256-cycle mean by up to 2.3 %.
     - Can break dc_mean
     - RST from the power-good detector and RSTB holds the summing nodes at
       VCMX and shorts the outputs; the 32 settling cycles count from its
       release
     - modulator bench from a 0 V supply at every corner; startup bench at
       1 us and 100 us ramps
   * - 5
     - Model and transistors start from different states. One bit moves the
       mean by 0.78 % FS, and start states at the limits read -2.34 % or
       +1.56 % against 0 % from a zero start.
     - Breaks model_agreement
     - The agreement run starts the model from the transistor states at cycle
       32, with the same input and noise off
     - model_agreement row; the modulator bench prints both states at cycle
       32. The model bench is pending
   * - 6
     - The pole fit cannot resolve the planned margin to c = 1: with k at 0.7
       of the smallest leakage, 1 - c is about 1.2e-5, which needs under
       0.4 uV of systematic error per cycle.
     - Can fail or falsely pass int1_pole
     - k at no more than half of the smallest leakage, a fit with an offset
       term over states of both signs, and acceptance only where halving the
       tolerances moves c by under 2e-6
     - pole bench at every corner and under mismatch; tests of the fit on
       sequences with a known c
   * - 7
     - The ota bench operating point rests on leakage, since the summing nodes
       reach VCMX only through off switches; ngspice may fall back to a
       transient operating point without an error.
     - ota gain can read false either way
     - Bench DC paths to VCMX, a sub-hertz CMFB servo, and a deck that fails
       on gmin stepping or a transient operating point
     - ota bench, whose operating points converge by plain Newton
       iteration from written guesses at every corner
   * - 8
     - The first planned circuit fault (T-network shunt left out) moves c1 to
       between 1 - 6e-6 and 1.00005 and the SNDR by 0.6 dB, failing nothing.
     - Breaks the planted-fault requirement
     - The model-moving fault is DACP and DACN swapped between the dac and
       integ2
     - its fault entry, failing spec:sndr; pending with the model bench
   * - 9
     - The planned layout fault (one via of 36 removed) changes neither
       connectivity nor area.
     - Breaks the planted-fault requirement
     - The fault opens the only strap between one Cf1 unit and its bus
     - its fault entry, failing lvs; pending with the integ1 layout
   * - 10
     - CI time underestimated: ten whole-modulator transients and tight pole
       decks reach about 55 minutes on 8 cores.
     - Costs margin against 30 minutes
     - Each bench's CPU time is measured on the CI host and tabled; pole runs
       are kept short; no bench reuses another's results
     - the CPU-time table of the README
   * - 11
     - Quantisation noise overestimated: the ideal loop gives 85 dB SQNR at
       -6 dBFS over 2^18 samples, not 95 dB.
     - Costs margin; the 86 dB stretch row is out of reach for this loop
     - SNDR budget now about 82.5 dB at the worst corner with Cs1 = 2 pF
     - sndr row, with the stretch row printed; pending with the model bench

3. Cases from a second reading
==============================

The three cases below were found by reading the plan and the specification.
Each was checked against the design as built, by the shortest simulation that
shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Gain, settling and pole rows are judged on schematics only. A layout
       coupling of 0.4 fF from the local path's input plate to the summing
       node raises k1 from 3e-5 to 7e-5, so c1 passes 1 while the schematic
       rows still pass.
     - Can hide a pole above 1 in silicon
     - A configuration of kind analog for integ1, with DRC, LVS and the gain,
       phase-margin, settling and pole rows on the extracted netlist
     - pending with the integ1 layout
   * - 13
     - Phase margin checked only in PH2, where the loop is slowest. In PH1 Cs1
       is off the summing node and the loop crosses over about 2.5 times
       higher, so an OTA with 65 degrees in PH2 can have about 41 degrees in
       PH1.
     - Can hide ringing while integ2 samples integ1
     - The ota bench runs each OTA in both phase networks with their loads
       and prints the lower margin. PH1 gives the lower margin of both OTAs
       at every corner, as the case predicts, and both stay above 80 degrees
     - ota bench (ota1_pm_ph1_deg, ota1_pm_ph2_deg and the same for ota2)
   * - 14
     - The highest-gain condition is not among the corners. The pole bound
       must hold at the highest gain, yet cold at 1.32 V is never run; a gain
       of 71 dB there against 64 dB at the best corner takes c1 to 1.000007.
     - Can put the pole above 1 at a legal operating point
     - OTA gain and the pole fit are run at -40 C and 1.32 V for each process
       corner as rows of the project's own configuration, and the solver
       takes its smallest leakage from those runs too
     - rows ota1_gain_cold_high, ota2_gain_cold_high, int1_pole_cold_high and
       int2_pole_cold_high of signoff/harsigma.toml. The case held: ota1
       gains 72.7 dB there against 67.8 dB to 70.0 dB at the corners, ota2
       76.5 dB to 77.1 dB against 73.2 dB to 74.7 dB, and the bare second
       integrator leaks only 3.3e-5 there against 1.5e-4 at tt.
       With the pole fit read at the end of PH1 (``doc/failures.md`` 6.12),
       int2_pole_cold_high is met on the extracted integ1 (c2 0.999891 to
       0.999899 in the CI run of e6fbacf)

4. Findings on the first circuit
================================

The first circuit, with every block on transistors, was reviewed again with
the same aim and by the same rules, and the plan for corners, layout and the
model was read with it. Rows 15 to 21 below were measured on the landed
circuit; rows 22 to 26 were found by reading the plan. Each row was checked
against the design as built, by the run named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The local-path plate switches open with the middle-node and
       output-plate switches, so their signal-dependent channel charge lands
       on a 2 fF plate while the middle node is still held. The path then
       transfers 1.11 (ss_cold) to 1.28 (ff_hot) times the charge of its
       capacitor network.
     - k varies by 15 % over the corners, more than the solver can hold
     - The input-plate switches open on PH1D and PH2D, after the middle node
       and the output plate are released. A path bench prints each path's
       charge ratio at every corner
     - path bench, run by ``make fits`` at every corner outside CI
       (path1_ratio 0.970 to 0.975 and path2_ratio 0.998 to 1.000 at tt,
       ss_cold, ff_hot and tt at -40 C, 1.32 V, on schematics), int1_pole
       and int2_pole
   * - 16
     - The fits with and without the local paths came from different halves
       of the pole run with different stimuli, so the k2 they implied ran
       three to eight times above what the path transfers, and c2 passed 1
       (1.000013 at ff_hot, up to 1.00008 at -40 C, 1.32 V).
     - Breaks int2_pole
     - One pole run with the paths on from the start, and k taken from the
       path bench. ``make fits`` repeats the run with the paths idle on the
       same stimulus. That comparison showed the excess to be no fit bias of
       the path: integ2 with its path removed still fits c2 = 1.0000065 at
       tt, -40 C, 1.32 V, above its bare leakage
     - int2_pole, int2_pole_cold_high and int2_pole_mismatch. The remaining
       bias came from part of integ2's DAC charge arriving after PH2 ends,
       where the states were read, while the old stimulus bits were the sign
       of v2. The fit now reads the states at the end of PH1, and the
       stimulus runs in four reset segments with bits fixed in advance
       (``doc/failures.md`` 6.11 to 6.13). c2 is 0.999847 to 0.999899 at the
       six conditions and 0.999831 to 0.999869 in the eight samples on the
       extracted integ1, in the CI run of e6fbacf. Local path 2 still
       raises c2 by about four times what the path bench predicts (6.15),
       listed under lpcaps_solve
   * - 17
     - CI could not land on a 2-core machine: 396 CPU-minutes once every
       modulator run converged.
     - Breaks every landing on such a machine
     - A budget of 150 CPU-minutes for the whole of ``.ci/run``, with a
       target for each kind of run, and the halved-tolerance pole acceptance
       and the fit without the local paths moved to ``make fits``
     - the README's CPU table from a fresh clone: 139 CPU-minutes on
       fd49ebd (336 on 93d376d) before the model bench, 156 on 60274b2 with
       it, and 149.9 to 258.6 in four runs from 8ef8e22 after cmfb1's change,
       so the budget is not held reliably and stands as ci_cpu_time
   * - 18
     - The whole-modulator transient stopped with "Timestep too small" at
       ss_cold, ff_hot and in the mismatch samples.
     - dc_mean, the swings and dc_mean_mismatch had no figure
     - Breakpoints through the clock generator's gate chain after every
       clock edge in the modulator deck (``doc/failures.md`` item 3.4). The
       deck first also needed reltol = 1e-4; with the extracted integ1 every
       corner and sample runs to the end at reltol = 1e-3 (5.11)
     - dc_mean, dc_mean_mismatch, int1_swing and int2_swing, run to the end
       at every corner and in every sample in CI
   * - 19
     - The cmfb, settle and pole benches reached their operating point only
       through ngspice's transient fallback.
     - Latches and floating nodes could start unsettled
     - The cmfb, settle, pole, path and modulator benches start from a 0 V
       supply with no operating point taken (uic)
     - the absence of the note in the CI run. The posts also reject any log
       that shows gmin stepping, source stepping or a transient operating
       point
   * - 20
     - ota1 fell to 43.3 dB and ota2 to 58.0 dB at 0.45 V differential
       output at ss_cold, while the first integrator swings 0.35 V.
     - Costs THD, and the model must carry it
     - In ota1 a PMOS follower on its own well shifts the folding node up
       into the booster gate, so the folding node sits at 0.15 V to 0.24 V
       over the corners, and the PMOS cascode is doubled. ota2 is unchanged,
       since its state swing stays below 0.25 V
     - ota bench, which prints ota1_gain_swing_db at 0.45 V (63.5 dB to
       65.8 dB over the corners) and ota2_gain_swing_db at 0.30 V (65.0 dB
       to 71.8 dB)
   * - 21
     - The ota bench sank a fixed 10 uA from each OTA's bias input, while the
       bias block gives 9.4 uA at ff_hot and 11.6 uA at ss_cold.
     - Gain and phase margin were judged at a current the circuit never has
     - Each OTA case of the ota bench has its own bias block, its second
       output loaded by a copy of the OTA's bias diode
     - ota1 and ota2 gain and phase-margin rows; the bench prints
       ota1_bias_ua (9.43 uA at ff_hot, 10.31 uA at tt, 11.58 uA at ss_cold)
   * - 22
     - The CPU budget closes only if every target is met: 20 pole runs,
       13 modulator runs, 9 settle and cmfb runs and the layout steps come
       to 145 to 156 CPU-minutes before the extraction's slowdown.
     - CI may not land on a 2-core machine
     - A table of every kind of run with its count and measured time, CI
       fitting only the pole half with the local paths, and the slowdown
       measured once the extraction exists
     - the README's CPU table from a fresh clone: 139 CPU-minutes on
       fd49ebd (336 on 93d376d) before the model bench, 156 on 60274b2 with
       it, and 149.9 to 258.6 in four runs from 8ef8e22 after cmfb1's change,
       so the budget is not held reliably and stands as ci_cpu_time
   * - 23
     - The settle row of an analog configuration cannot pass while its bench
       holds blocks that have no layout, and xschem's netlists of those
       blocks keep their subcircuit line commented.
     - int1_settling of integ1.toml could not be met
     - integ1 is the only configured cell of ``signoff/integ1.toml``, and the
       bench reads clockgen, bias, dac and integ2 from netlists made with
       their subcircuit line kept (``make fixtures``)
     - int1_settling of ``signoff/integ1.toml`` at every corner
   * - 24
     - The ota1 fault patches the schematic, which no bench reaches once ota1
       is simulated from its layout.
     - The faults check would fail
     - The same patch also changes the layout script at the same device
     - the ota1_cascode_bias fault on the extracted ota1, which fails
       ota1_dc_gain at every corner (51.3 dB to 53.2 dB)
   * - 25
     - The DAC-swap fault can end in an error, which is no catch, because
       integ2's ideal state reaches 2.77 V differential with the swap.
     - Breaks the planted-fault requirement
     - The model limits its states at the ends of the measured OTA transfer
       and stops only where a simulator stops or a fit cannot be computed
     - the dac_swap fault, which fails sndr at every corner (26.3 dB to
       26.4 dB) with every state held and no error, on aec8fd6
   * - 26
     - A command bench can simulate integ1's schematic unnoticed, because
       ngspice keeps the first definition of a subcircuit.
     - Model figures would claim the extraction without it
     - The model decks take configured cells only from the netlist signoff
       supplies, and fail on a redefinition warning
     - the model and modulator benches (``harsigma/blocks.py``), and
       ``tests/test_blocks.py`` for the redefinition check

5. Findings on the plan for the model and the datasheet
=======================================================

The plan for the real-number model, its block simulations, the agreement
run, the datasheet and the top-level symbol was read against the
specification and the project by one reviewer who had no part in it. Each
finding was shown with short ideal-loop scripts or short ngspice decks, with
no transistor run of the modulator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The only operating point of an integrator OTA ties each summing node
       to VCMX through 100 Mohm. Its 4kT/R, integrated on Cf1 and referred
       to the Cs1 input, is 1.45 uV/sqrt(Hz) at 1 kHz against 77 nV/sqrt(Hz)
       of the thermal budget, so the model's SNDR would read 57 dB at every
       corner and the DAC-swap fault could not be judged.
     - Breaks sndr and the model fault
     - Every element that exists only for the operating point carries
       noisy=0, the DC paths are opened above a few hertz by series
       inductors in the noise cases, and the noise is referred to a source in
       series with the OTA input. The deck lists every generator, and a
       bench element above 1 % of the total fails the block
     - ``tests/test_blocks.py`` (a noisy DC path fails the share check, a
       noiseless one leaves the amplifier's 4kTR), and the model bench at
       every corner
   * - 28
     - A DAC simulation that holds the extracted integ1 costs 71 s to 110 s,
       one set of block simulations 85 s or more, and thirteen sets 18 to
       27 CPU-minutes, four of them never read.
     - CI may not land on a 2-core machine
     - The DAC deck holds the dac, the schematic integ2 and a Cs1 load, the
       agreement runs only in the three unseeded modulator runs, and each
       set is timed
     - the README's CPU table from a fresh clone
   * - 29
     - The user testbench draws the modulator bench, so a test that runs it
       to its end is an eighth whole-modulator transient.
     - Adds 10 CPU-minutes or more to CI
     - The stop time is a parameter (59.5 us by default), and the test runs
       20 ns and checks for errors and redefined subcircuits
     - ``tests/test_testbench.py``
   * - 30
     - With the DAC bit held at +1 and zero input, v2 reaches -0.98 V in
       four cycles, beyond ota2's measured transfer. A compressed step reads
       w2 low, and w2 20 % low takes the model's SNDR from 85.4 dB to
       82.2 dB.
     - Can break sndr falsely
     - The bit alternates every cycle with the input at mid-scale, w2 is
       fitted with c2 v2 and b2 v1 as known terms, and the deck fails where
       a state leaves 0.3 V
     - ``tests/test_blocks.py`` (w2 recovered within 0.1 % through an ideal
       integrator, a state beyond 0.3 V fails), and the DAC deck at every
       corner
   * - 31
     - The model's c1 from the OTA gain and the path bench's k1 is 0.999976
       at tt, while the pole bench fits 0.999845, so the transistor
       integrator leaks about six times what its DC gain predicts. The only
       stored c without the paths comes from an earlier circuit and would
       make the paths appear to lower c1.
     - A datasheet that contradicts itself
     - The datasheet gives the model's c with its two terms beside the pole
       bench's fitted c, leaves out the column without the paths and says
       why, and gives the gap, its likely cause and its effect on SNDR in
       one sentence
     - doc/datasheet.md, section 5

6. Findings on the plan for the schematics and the common-mode residual
=======================================================================

The plan to draw every leaf as a circuit, to mend ota1's common-mode
residual and to hold ota1's gain over its swing at the crossings was read
against the specification and the circuit by one reviewer who had no part
in it. Each finding was shown with short schematic decks of ota1 and cmfb1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - With MPTAIL replaced by an ideal 110 uA source, ota1's common-mode
       residual rose from 0.33 % to 0.94 % (tt), 0.24 % to 0.68 % (ss_cold)
       and 0.98 % to 1.20 % (ff_hot). At ss, -40 C, 1.14 V the tail has
       0.20 V to 0.25 V, and a cascoded tail would give up 10 % to 21 % of
       its current and slow int1 settling at ss_cold.
     - A cascoded tail would miss ota1_cm_settling and cost settling
     - The tail stays as it is. cmfb1's CC is raised to 600 fF and CS to
       900 fF against the gate load on CMC (``doc/failures.md`` 8.1), and
       the cmfb bench biases both OTAs from the bias block
     - The cmfb and settle benches at every corner in CI, and run
       crossings13 at the four crossings (README section 4.3)
   * - 33
     - The ota bench's .nodeset lines name nine internal nets of each OTA
       and eighteen of the bias block. Unlabelled in a redraw, they become
       net1, net2 and so on, ngspice 45 drops each guess with a warning
       only, and the operating point then needs gmin stepping, which the
       bench rejects. The ota1 fault's patch is a hunk against the old
       label lines. A name-for-name test fails a correct redraw, and a test
       without names passes two merged nets.
     - Every ota row and the ota1 fault fail at every corner
     - The named nets keep one label each and are listed in each sheet's
       description. The leaves are compared with golden netlists, ports and
       named nets by name and every other net through a one-to-one map.
       Both fault patches are cut again against the new sheets
     - ``tests/test_leaf_netlists.py`` (with merged-net cases),
       ``tests/test_bench_nodes.py``, the ota bench and the faults of the
       CI run
   * - 34
     - At ff, 85 C, 1.14 V the PMOS side of ota1's output stack is the
       nearer limit (86 mV across the PMOS cascode against 114 mV across
       the NMOS cascode), and a lower folding node alone gains at most
       1.9 dB while costing gain at ss_cold.
     - ota1 below 60 dB at 0.45 V differential at ff_hot_low
     - No change to the output stack was needed. The ota1 of
       ``doc/failures.md`` 7.1, with its longer booster and shifter devices,
       gives 62.5 dB at 0.45 V at ff_hot_low, 69.1 dB at ss_cold_bcs and
       73.3 dB at ss_cold, with 74.1 dB, 77.5 dB and 78.5 dB at zero
       output
     - The ota bench at every corner in CI, and run crossings13
   * - 35
     - int1 settled in 86.9 ns at ff, 85 C, 1.32 V with wcs passives, seen
       only in the crossing runs, and a CC of 600 fF adds about 0.4 pF of
       PH2 load per side.
     - int1_settling could fail at a crossing unseen
     - The settle bench, the ota phase margins and the cmfb overshoots are
       run again at the four crossings on the final circuit. int1 settles
       in 81.7 ns at ff_hot_wcs, 8.3 ns inside the limit
     - Run crossings13 on 6c3c0ab, recorded in README section 4.3
   * - 36
     - Rows 20 and 34 take gain at swing from the ota bench, where CMC's
       servo leaves the common-mode loop open at 10 Hz.
     - Gain at swing overstated
     - Figures withdrawn, model THD called optimistic
     - No run, found by reading ``benches/ota_loops.spice``
