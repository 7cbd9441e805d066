# harsigma design failures

Each failure below was met while the first circuit was built. It gives what
was seen, its cause and the fix that was taken. Runs are on schematics
unless a section or row names the extracted integ1 and ota1.

## 1. OTAs

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 1.1 | First folded cascode reached about 55 dB | An lv NMOS cascode gives a gm ro of only 20 to 30 | Each NMOS cascode is regulated by a one-transistor booster (MNAUX with a PMOS load) |
| 1.2 | Gain of 61.7 dB at tt | The PMOS output source ran near triode (0.22 V across it at L = 1 um) | Source at L = 2 um, its drain held about 0.3 V below VDD by the cascode bias leg |
| 1.3 | Gain of 60.3 dB at ff_hot | The folding node sat at 0.14 V, below the sink's saturation voltage | Narrower booster device and L = 2 um sinks |
| 1.4 | Sinks carried 165 uA instead of 110 uA | Unit count of the mirror wrong by a factor of 1.5 | Mirror trimmed to 20 units, which also cancels the diode's drain-voltage offset |
| 1.5 | Output common mode 70 mV off VCMO | A source split between a fixed part on VBCM and a CMC part amplified replica mismatch | Split removed; the whole source is on CMC |
| 1.6 | Output common mode 30 mV and 18 mV off | VBCM replica error from the sink mirror | MPBCM widened to 8 um (ota1) and 2.8 um (ota2) |
| 1.7 | Common-mode residual of ota1 1.5 %, then 1.13 % at ff_hot | Too little SC coupling onto the large CMC gate | CC 200 fF and CS 300 fF in cmfb1 |
| 1.8 | ota bench operating point off (summing nodes at 0.53 V, output common mode 19 mV off) | Gate and switch leakage across bench DC paths of 10 Gohm and 1 Gohm | Bench DC paths cut to 100 Mohm and 1 Mohm |
| 1.9 | ota bench operating point reached only by gmin stepping, which the bench must reject | Plain Newton iteration from a zero start does not find the boosted cascodes' bias | Operating-point guesses (.nodeset, tracking VDD and the swing target) in each bench loop; every corner then converges without stepping |
| 1.10 | With the output at +/-0.225 V per side at ss_cold, the gain is 43.3 dB (ota1) and 58.0 dB (ota2), against the 60 dB that the plan asks over the state swing | The booster's gate-source voltage (0.33 V at ss_cold, 0.17 V at ff_hot) sets the folding node, so the NMOS cascode leaves saturation near 0.39 V at ss_cold. At tt the PMOS cascode left saturation first, because VBPC gave the PMOS source 0.32 V against a saturation voltage of 0.19 V | In ota1 a PMOS follower on its own well (MPLS, 2.5 uA from MPLB) shifts the folding node up into a long booster device (0.5 um / 3 um), so the folding node sits at 0.15 V to 0.24 V over the corners. MPCAS is doubled to 160 um and MPBPC widened to 2 um, so the source keeps about 0.25 V. ota1 then holds 63.5 dB to 65.8 dB at 0.45 V differential over the corners. ota2 is left as it was, since its state swing stays below 0.25 V and it holds 65.0 dB at 0.30 V |
| 1.11 | At the ff, 85 C, 1.14 V crossing, ota1 gave 46.4 dB at 0.45 V differential with the booster device at 0.5 um / 4 um | The follower's shift and the booster's gate-source voltage move apart with temperature, so the folding node rose to 0.28 V hot while the supply was low | Booster device shortened to 3 um, which lowers the folding node by about 0.05 V. That crossing then gives 55.0 dB at 0.45 V and 60.6 dB at 0.36 V, above the largest int1 swing. |
| 1.12 | ota1's common-mode error after a 50 mV step decays by about 0.45 a cycle for four cycles, then by only 0.83 a cycle, so 0.8 % to 1.1 % of the step is left after ten cycles (crossings3 at ff_hot_low; 1.082 % at ff_hot on the extracted ota1). The tail current source MPTAIL at 88 um / 2 um in place of 44 um / 1 um, to lower the tail's output conductance, raised the residual on the schematic ota1 at ff_hot from 0.923 % to 1.431 % (`signoff sim signoff/harsigma.toml cmfb --corner ff_hot --schematic`) | The cause first recorded here, the output common mode following the summing-node common mode, does not hold: an ideal tail source raises the residual at every corner (design review row 32). The 200 fF CC moved CMC too little against the gate load of MPSRCP and MPSRCN, so each PH1 corrected only part of the output's common-mode error (8.1) | CC 600 fF and CS 900 fF in cmfb1 (8.1) |

## 2. Bias, clocks, comparator and dac

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 2.1 | Power-good released RST at 40 % to 60 % of the final current | The fixed-width degenerated sense device followed a different law from the core | Replica of MN2 with RD at 19/16 of R1 |
| 2.2 | Release at 9 % to 43 % at ff_hot | The replica was compared with MP2's current, which exceeds the diode-stack current at low supply | Compared with a copy of the diode-stack current, so lost headroom holds RST |
| 2.3 | Early release at a 0.6 V supply | The undecided detector level read as high to an inverter to VSS | Detector read by an NMOS whose source sits on RD |
| 2.4 | Bias power 36.8 uW | The inverter after the detector conducted with its input near 0.41 V | Its NMOS made weak and long (0.5 um / 8 um) |
| 2.5 | Release at 62 % at ff_hot with RD at 21/16 of R1 | Threshold set too low | RD reduced to 19/16 of R1 |
| 2.6 | clockgen, comparator and dac benches failed their operating point at ss_cold | Cross-coupled gates have no unique DC answer | Supplies and references ramp up from 0 V in those benches |
| 2.7 | 9 mA into the unpowered dac at t = 0 | The 0.95 V reference forward-biased a PMOS junction | References ramp with the supply |

## 3. Integrators and the whole modulator

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 3.1 | First pole bench would have taken over an hour per tolerance run | Two whole channels at reltol = 2e-5, and the generator's fast internal edges, cut the time step | One channel whose local paths a bench multiplexer turns on after 32 cycles; phases from bench sources with the generator's tt edges, delays and gaps; base tolerances at reltol = 1e-4 with a halved acceptance run |
| 3.2 | With 44 cycles at reltol = 1e-4, halving the tolerances moved the bare c1 by 4.2e-6, over the 2e-6 acceptance | Too few transitions for the fit against the solver error | 64 cycles; the move is now below 3e-7 |
| 3.3 | The second pole came out at 1.0001 at tt and 1.0003 at -40 C, 1.32 V | The T-network of lpcaps2 was solved from a plan estimate of the leakage (3.5e-4), and the circuit's path gain runs 1.5 to 1.9 times above the capacitor ratio | Local paths solved again from the fits at every corner and at -40 C, 1.32 V, with the path gain scaled by the largest measured ratio (a shunt of 520 units for lpcaps2). c2 then reached 1.000013 at ff_hot and up to 1.00008 at -40 C, 1.32 V, because k2 fell far less than the ratio; not fixed yet |
| 3.4 | Whole-modulator transient stopped with "Timestep too small" at the supply node at ss_cold, ff_hot and in the mismatch samples, 2.5 us to 40 us into the run | Two effects together. (1) A clock edge sets off a chain of gates (the CLK input inverter, the NAND of the non-overlap latch, three driver stages, then the comparator strobe) whose edges are no simulator breakpoints, so a single step of up to 1 ns can span the whole chain, and its Newton iteration fails. Of 18 stops recorded without breakpoints, 13 fell 4.3 ns to 7.2 ns after a CLK rise (PH1 rising), 4 within 0.5 ns of a CLK fall and 1 at 6 ns after a CLK fall (PH2 rising). (2) With `set ngdebug` in the deck every retry reports "non-convergence, node vdd is nan": the kit's devices are OSDI models, and ngspice's OSDI load (as read in its source, src/osdi/osdiload.c with src/maths/ni/niiter.c) evaluates them at the previous Newton iterate, not at a prediction from the accepted states as the built-in models do, so the retry after a failed step starts from the failed iterate and no shorter step recovers. The Sparse and KLU solvers stopped at the same instant (11.6624 us at ss_cold), so the matrix solver is not the cause. Ideal resistors for every rppd, reltol = 1e-4, pivrel = 0.5, chgtol = 1e-16 and a maximum step of 0.5 ns each moved the stop, but each left the ss_cold or the ff_hot deck stopping | The modulator deck adds time-step breakpoints through the cascade, every 0.25 ns for the first 3 ns and every 0.5 ns up to 10 ns after each CLK edge, from bench pulse sources that drive only their own resistors, and sets reltol = 1e-4. Breakpoints alone ran ss_cold, tt, a tt mismatch sample and an ss mismatch sample to the end but stopped at ff_hot (17.5 us). With reltol = 1e-4 as well, ff_hot and two ff mismatch samples ran to the end (about 1420 s each); with trtol = 1 instead, the ff decks ran through but ss_cold stopped at 4.2 us. The design is unchanged. With breakpoints alone the tt figures equal those of the earlier deck to the printed digit, and the tighter reltol moves the tt bitstream by one bit (mean error 0.78 % FS) |
| 3.5 | Nodes inside the dac's NAND and NOR stacks reached 1.38 V and -0.18 V | The stack nodes floated while D changed in PH1 and were pumped past the rails through the gate overlap | Decode rebuilt as transmission gates that pass PH2D or PH2DB under D and DB, with a pull device that holds each switch off; no node of the decode floats |
| 3.6 | At ss_cold, halving the tolerances moved the bare c1 by 4.4e-6, and at ss, -40 C, 1.32 V the bare c2 by 3.7e-6, both over 2e-6 | At the ss process the bare integrators' transitions after large steps leave fit residuals of up to a few tenths of a millivolt, which the linear model cannot hold and which move with the tolerance | Not fixed. The pole bench prints no bare fit that fails acceptance, and the solver takes each stage only from corners with an accepted fit |
| 3.7 | The output common mode of integ1 crept from 0.48 V to 0.60 V over about ten cycles after the reset release | Not isolated; the common mode settles once the clock has run for about ten cycles out of reset | The pole bench releases reset 12 cycles before the first fitted cycle, with the input at the selected reference so that both states stay near zero |

## 4. Local paths and pole fits

The runs below were made on schematics with the lpcaps file of section 3 (a shunt of 3 units in lpcaps1 and 520 units in lpcaps2). The pole bench now fits one run with the local paths on from the start, and `make fits` repeats that run with the paths idle and at halved tolerances, so the fits with and without the paths share one stimulus. The solver takes k from the capacitor ratio scaled by the largest ratio of the path bench, and not from the difference of the two fits, because for integ2 that difference follows other effects than the path's charge (4.4).

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 4.1 | A local path driven from a DC level into a held virtual ground moved 1.11 (ss_cold) to 1.28 (ff_hot) times the charge of its network on ideal switches | The input-plate switches opened with the middle and output-plate switches, so their signal-dependent channel charge reached the middle node while it was still held | The input-plate switches run on PH1D and PH2D (new ports PH1D, PH1DB, PH2D, PH2DB of localpath, and local-path phase ports LP1, LP2, LP1D, LP1DB, LP2D, LP2DB of integ1 and integ2). The path bench gives 0.9717 and 0.9988 (tt), 0.9751 and 0.9998 (ss_cold), 0.9698 and 0.9986 (ff_hot) for paths 1 and 2. Path 1 stays below 1 because the switch junctions add to the 1 fF of wire on its middle node, which the solver now takes through the ratio. Halving the bench's reltol and time step moves the ratios by 3e-4 and 4e-4 |
| 4.2 | The first path bench stopped with "Timestep too small" at the first PH1 edge at ss_cold and ff_hot | The abrupt switching of ngspice's sw model in the reference network on ideal switches | The reference switches are smooth conductances (100 ohm on, 10 Tohm off) |
| 4.3 | The pole bench reached its operating point only through ngspice's transient fallback | An operating point with the summing, middle and latch nodes floating | The run starts with uic from a 0 V supply, with the references and the stimulus ramping up with it. No run log of the pole or path bench shows "Transient op finished" |
| 4.4 | With one stimulus for both fits, c2 rose by 3.1e-5 (tt) and 5.3e-5 (tt, -40 C, 1.32 V) when the paths were turned on, while the path bench puts k2 at 8.9e-6. c2 with its path is 1.000016 (tt, -40 C, 1.32 V) and 1.000024 (ff, -40 C, 1.32 V). Stage 1 agrees with its bench (4.1e-5 and 3.9e-5 against 3.9e-5) | At tt, -40 C, 1.32 V the fitted c2 follows femtofarads on integ2's output and summing nodes rather than the path's charge. With the series unit CA of lpcaps2 taken out, the path switches alone raise c2 from 0.9999630 (paths idle) to 1.0000068, by 2.9e-5 with only the input-plate switches running and by 3.6e-5 with only the middle and output-plate switches running, while the network itself adds 9.3e-6 as the path bench predicts. With local path 2 left out of integ2 altogether, c2 is 1.0000065 there, and 1.000015 at ff, -40 C, 1.32 V. An integrator without positive feedback has c below 1, so at this condition the fit of integ2 carries an error of some 4e-5, above its bare leakage. The same changes move c1 by 3e-7 to 5e-7 | Not fixed. No shunt, and no removal of the path, brings c2 below 1 at tt, -40 C, 1.32 V. Either the integ2 fit is made to resolve 1e-5 at the highest-gain condition, or OTA2's gain is lowered toward 60 dB, which raises the bare leakage to about 7e-4, well above that error |
| 4.5 | One pole run takes 240 s to 300 s of ngspice user time at tt, against 150 s | 82 % of the 71,900 time points fall in the first 10 ns of a half cycle, where the phases switch (median step 5 ps), so the tolerances and not the 2 ns step limit set the step. Removing the bench's clock marker source, whose edges were extra breakpoints, left the run at 283 s, and step limits of 1 ns, 2 ns and 4 ns gave 284 s, 283 s and 282 s | Not fixed. The halved-tolerance runs moved to `make fits`, so CI holds one run per condition |
| 4.6 | At tt, relaxing the step limit of the pole run from 2 ns to 4 ns moved c2 by 2.2e-6 and b2 by 4.2e-6 | The limit still acts between the phase edges, where the integrators settle | The run keeps the 1 ns limit and prints its figures to six digits. Relaxed to 2 ns it moves c1 by 2.0e-7, c2 by 6.8e-7 and b2 by 9.2e-7, each within its last printed digit |

## 5. Run time and operating points

The runs below are at tt unless a corner is named, rows 5.1 to 5.5 on
schematics and the later rows on the extracted integ1 and ota1, each with
three of its kind and runs of other work sharing the eight cores. CPU times
are ngspice's user time. The modulator bench needed about 1370 s at tt and
CI as a whole 396 CPU-minutes, against 150 CPU-minutes for a 2-core host.

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 5.1 | The settle and modulator benches took their operating point from ngspice's transient fallback (dynamic gmin, true gmin and source stepping all failed), and the cmfb bench reached it only by gmin stepping | The settle and modulator decks start from a 0 V supply with references and inputs already at their levels, and the switched-capacitor nodes have no DC path, so Newton iteration finds no DC solution | Every node starts at 0 V with the supply ramp (`tran ... uic`), so no operating point is taken. The modulator's and the cmfb bench's references and inputs ramp up with the supply. The posts reject a run whose log shows gmin stepping, source stepping or a transient operating point. The state at the first step depends on the start: int1 settling moves from 60.06 ns to 65.05 ns at tt and from 70.98 ns to 78.88 ns at ss_cold, and the cmfb residuals at tt from 0.151 % and 0.241 % to 0.142 % and 0.219 %. Every row is still met |
| 5.2 | A modulator run takes about 820 time points a clock cycle (254,571 in the tt run) | About 600 of them fall within 20 ns of the two clock edges, where the clock generator's gates switch and the truncation error at reltol = 1e-4 holds the step near 25 ps. The 1 ns step limit sets about 125 of the rest | Not fixed. KLU gave the same time points as Sparse in 248.6 s against 303.6 s over the first 12 us, and the run now ends at 59.5 us, just after the last counted cycle. The whole tt run still took 1448 s with 245,713 points, far over the 300 s target. What remains are the clock-edge points, set by the breakpoints and reltol that carry every corner to the end (3.4) |
| 5.3 | In the settle bench a 0.2 ns step limit in place of 0.1 ns moved int1 settling from 65.049 ns to 64.989 ns and from 64.147 ns to 64.086 ns (76.2 s against 132.2 s) | The settling time is read at a 0.1 % band, which the step placement moves by a few tens of picoseconds | The 0.1 ns step limit is kept |
| 5.4 | In the cmfb bench a 1 ns step limit in place of 0.5 ns moved the residuals from 0.142 % to 0.177 % (ota1) and from 0.219 % to 0.277 % (ota2), and the overshoots from 0.005 % and 0.026 % to 0 (154.8 s against 150.2 s). The default reltol of 1e-3 in place of 1e-4 took 104.8 s but moved the overshoots to 0.160 % and 0.285 % | Not isolated. The figures are small differences of common modes sampled 1 ns before each clock edge, and the step placement moves them | The 0.5 ns step limit and reltol = 1e-4 are kept |
| 5.5 | In the modulator bench a 10 ns step limit in place of 1 ns moved int1 swing from 0.349 V to 0.279 V and int2 swing from 0.243 V to 0.174 V at tt, for 1359 s against 1448 s. Mean error (0.78 % FS) and power (0.359 mW) did not move | The two runs leave the settling cycles in the same state (int1 0.279 V) and part after them. 24 of the 288 bits differ, so the largest state is reached in another cycle | The 1 ns step limit is kept. With 10 ns every corner and mismatch sample ran to the end |
| 5.6 | With a 1 ns step limit and breakpoints every 0.1 ns over the two measured PH2 phases (from 1 ns before the clock's falling edge to about 1 ns after PH2 falls), the settle bench took 109 s against 264 s at tt and 104 s against 249 s at ss_cold. int1 settling moved from 57.423 ns and 51.720 ns to 57.460 ns and 51.664 ns at tt and from 82.974 ns and 78.494 ns to 82.921 ns and 78.422 ns at ss_cold, and the kick fell by 1.0 mV to 1.9 mV. These are `signoff sim signoff/harsigma.toml settle` runs on 698d367 with integ1 extracted | Each breakpoint cuts the next step to a tenth of the spacing, so the two phases are solved on a grid about four times finer than before. The breakpoints alone move the figures: with the 0.1 ns limit kept they gave 57.482 ns and 51.694 ns. A 0.05 ns limit without breakpoints gives 57.445 ns and 51.670 ns and a kick of 0.4254 V against 0.4270 V, so the present deck is no nearer the converged figures | Taken. The figure moves less than the 0.1 ns of its printed digit, and it lies nearer the 0.05 ns run than the 0.1 ns deck did. The start-up is kept, because int1's output common mode still rises 6.7 mV in the cycle before the first step at tt |
| 5.7 | Breakpoints every 0.1 ns from the first step to the end of the second measured phase, with a 1 ns limit, took 205 s at tt and moved int1 settling to 57.510 ns and 51.730 ns | As in 5.6 | Not taken |
| 5.8 | In the cmfb bench a 2 ns step limit with breakpoints every 0.5 ns over the 3 ns before each sampled clock edge, from the step on, took 286 s against 324 s at tt. It moved the residuals from 0.4217 % to 0.4164 % (ota1) and from 0.2378 % to 0.2303 % (ota2), and the overshoots from 0 and 0.0135 % to 0.0006 % and 0.0371 %. These are `signoff sim signoff/harsigma.toml cmfb` runs on 698d367 with ota1 extracted | The limit sets only the quiet part of each cycle (348 of 805 time points). The points within 10 ns of the clock edges cost most of the run and remain. The figures are differences of a few microvolts on a 50 mV step, and a 0.25 ns limit moves them as far (0.4424 % and 0.2677 %, 371 s) | The 0.5 ns step limit is kept |
| 5.9 | With 20 clock cycles before the common-mode step in place of 30 and the 0.5 ns limit kept, the cmfb bench took 248 s against 324 s at tt and moved the residuals to 0.4357 % and 0.2532 % and the ota2 overshoot to 0.0174 % | Not isolated. After 20 cycles the output common modes are within 10 uV of their level after 30, and the step placement moves the figures at that level | The 30 cycles are kept |
| 5.10 | Magic extracts each finger of a PCell as its own device, so the extracted integ1 holds 242 MOS devices against about 70 in the schematic, and a pole run on it took 633 s against 337 s on the schematic. ota1 drawn with fewer, wider fingers (MPIN, MNCAS and MPLS at 10 um, MPCAS at 10 um, MPSRC at 8 um) brought integ1 to 182 devices and the pole run at tt from 569 s to 479 s, but int1 settling rose from 57.42 ns to 62.86 ns and ota1's common-mode residual at ff_hot from 1.082 % to 1.113 %. A first cut with one or two fingers per piece (107 devices) passed DRC and LVS but upset ota1's bias: the sinks carried 178 uA instead of 110 uA and the ota bench fell into gmin stepping. These are `signoff sim` runs on the extraction of 698d367 and of the trial layout | The kit's PSP model gives a current density that depends on finger width (NMOS at L = 2 um and 0.30 V: 0.91 uA/um at 6 um, 1.40 uA/um at 20 um, 1.61 uA/um at 30 um; PMOS at L = 1 um falls from 2.69 uA/um at 4 um to 0.50 uA/um at 40 um), so a mirror must keep its reference's finger width. The wider drains also add junction capacitance on the folding and output nodes | Not taken. The drawn fingers stay as they were |
| 5.11 | A modulator run on the extracted integ1 took 2033 s at ff_hot with 287,452 time points, 90 % of it in loading the devices (ngspice by hand on the ff_hot deck of the CI run of 63e561e, beside other work) | The truncation error at reltol = 1e-4 sets the step while the clock generator's gates switch. The swings it prints are not resolved by that tolerance either: at tt, reltol = 5e-5 moved int1 swing from 0.3488 V to 0.3460 V and int2 swing from 0.2374 V to 0.2386 V in 2541 s, and the mean error from 0 to 0.78 % FS, because the bit sequence changes | reltol = 1e-3 taken. It ran 1272 s at ff_hot (179,193 points) and 1213 s at tt, with int1 swing 0.3436 V at tt (within 2.4 mV of the 5e-5 run), int2 swing 0.2343 V and power 0.3625 mW against 0.3623 mW. The ff_hot, tt and 5e-5 runs are ngspice by hand on the CI decks of 63e561e. In `signoff sim` runs of the deck of 17b1e1a at ss_cold, tt and the four mismatch samples every run went to the end and met every row, and so did every run in the CI run of e6fbacf |
| 5.12 | The pole run holds abstol = 1e-12 and chgtol = 1e-16 for its six-digit fits, and took 659 s (tt) and 602 s (tt, -40 C, 1.32 V) in the CI run of e6fbacf | With abstol = 1e-11 and chgtol = 1e-15 (`signoff sim signoff/harsigma.toml pole --corner tt`, beside that CI run) the two runs took 423 s and 481 s. c1 and c2 did not move in their six digits (0.999845, 0.999857 and 0.999873, 0.999897), b1 and dac2 did not move, and b2 moved by 2e-6 (0.503166 to 0.503168) | Not taken in this form. It was shown at tt only, and b2 moved by two counts of its sixth digit. The tolerances of 5.14 replace it |
| 5.13 | Magic writes each finger of a drawn transistor as its own device, so the extracted integ1 held 242 MOS devices and ota1 184, against 68 and 26 distinct devices, and device loading was 90 % of a modulator run | The kit's model is evaluated once per instance, and a run's cost follows the count of instances | `make joined` extracts both cells through `signoff/extra/extract.toml` and joins the fingers that share all four nets, model, w and l into one kit device with m equal to their count and the junction areas and perimeters averaged per finger (`harsigma/fingers.py`); signoff compares that netlist with the schematic and with its own capacitance, and LVS still runs on the layout. The kit's ng is not used, because it changes the model's gate charge: four 2.5 um fingers drive 3.55e-8 A of imaginary drain current for 1 V at 1 MHz on the gate, one device with ng = 4 only 2.58e-8 A, and m = 4 exactly 3.55e-8 A (ngspice by hand, tt), which `tests/test_fingers.py` checks at DC and for an AC drive on the gate and the drain. Over the first 6 us of the modulator deck at tt (ngspice by hand on the CI deck of 93d376d) the run took 66 s with 47,930 iterations against 108 s and 47,605, and the states stayed within 2.5 mV of each other, the size that any tolerance change moves them. The ota bench gives 70.01 dB and 85.2 deg for ota1 at tt, as before. Under mismatch a joined device takes one draw for all its fingers, as a schematic device with ng does |
| 5.14 | The pole deck at reltol = 1e-3, abstol = 1e-11, chgtol = 1e-15 on the joined integ1 fitted c2 = 0.9998541 at tt, and at halved tolerances 0.9998562, a move of 2.1e-6 against the 2e-6 that the fit must hold | The fit of integ2 needs a step error of well under a microvolt a cycle, which reltol = 1e-3 does not give (rms2 2.4e-6 against 1.5e-6) | reltol = 5e-4, abstol = 5e-12, vntol = 5e-7, chgtol = 5e-16 taken. At tt that run took 165 s (ngspice by hand, beside seven modulator runs) and halving its tolerances moved c1 by 3e-8 and c2 by 3.2e-7 (0.99984508 and 0.99985617 against 0.99984505 and 0.99985649). c1 and c2 agree with the CI run of 93d376d (0.999845 and 0.999857 at reltol = 1e-4 on the separate fingers) within 1.4e-6. The 1 ns step limit is kept, because 2 ns moved c2 by 2.9e-6 (0.9998533), while 0.5 ns moved c1 by 1e-7 and c2 by 4.5e-7 (0.9998566), within their last printed digit. `make fits` now halves from these tolerances |
| 5.15 | With breakpoints every 0.5 ns for 3 ns and every 1 ns up to 9 ns after each clock edge (12 in place of 26) and a 2 ns step limit, 5 of 15 modulator runs on the joined integ1 stopped with "Timestep too small" at vdd, 4.45 ns to 5.75 ns after a rising clock edge (tt samples 1 and 2, ff_hot samples 1 to 3; run m4, `signoff sim signoff/harsigma.toml modulator --corner tt,ss_cold,ff_hot`). Over the first 6 us at tt the change had saved 22 % of the Newton iterations | The stops fall where the comparator resolves after PH1 rises, the window in which 13 of the 18 stops of 3.4 fell, and 1 ns between breakpoints lets the step grow across it | Breakpoints every 0.25 ns for 3 ns after both edges and every 0.5 ns from 3 ns to 10.5 ns after the rising edge only. With a 2 ns step limit the runs at tt, ss_cold, ff_hot and the four tt samples all went to the end and met every row (runs m7a and m7b, 402 time points a cycle against 541 with the deck of 93d376d on the joined integ1, 856 s to 897 s of CPU a run with up to eleven runs sharing the eight cores). With a 5 ns limit, taken, the same seven runs went to the end again and met every row in 748 s to 759 s (runs m8a and m8b): mean error 0.78 % FS at tt and ff_hot and 0 at ss_cold, 0 to 0.78 % FS in the samples, swings 0.351 V and 0.245 V at tt and up to 0.381 V and 0.281 V at ss_cold, power 0.362 mW. The swings moved by up to 35 mV against the 2 ns runs, as the bit sequence after the settling cycles parts (5.5), and power by less than 0.1 uW |
| 5.16 | The pole deck fed the local-path phases through twelve transmission gates of the IP's tgate, so that `make fits` could idle the paths, which added 24 transistors to the 194 of the loop | A bench switch stood where the modulator joins LP1 to LP2D straight to the phases | Each local-path phase now has its own pulse source through 50 ohm, with the timing of its phase, and paths = 0 holds each source at its idle level. At tt the run took 136 s against 165 s (two runs beside seven modulator runs, run p2), with c1 0.999845 and c2 0.999856, and 0.999873 and 0.999897 at -40 C, 1.32 V, against 0.999845, 0.999854, 0.999872 and 0.999899 with the gates |

## 6. Layout

Each failure below was met while integ1 was drawn by `layout/integ1.py`. DRC
is the kit's KLayout deck and LVS and extraction are signoff's Magic and
netgen flow, all run through `signoff/integ1.toml`. A run named pf_NAME below is
`signoff sim signoff/harsigma.toml pole` with `--out build/signoff/pf_NAME`.

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 6.1 | MIM.f on the four series units of lpcaps1, drawn at the schematic's 1.14 um square | 1.14 um squared is 1.2996 um2, below the kit's least MIM area of 1.30 um2, although 1.14 um is the least side (MIM.a) | Units drawn at 1.145 um (1.311 um2), which LVS accepts within its 1 % |
| 6.2 | LU.a at six places in the PMOS cascode and source rows of ota1 | P+ diffusion more than 20 um from an NWell tie in rows 76 um and 94 um long | NWell ties between the pieces of MPCAS and MPSRC |
| 6.3 | Off-grid TopVia1, TopMetal1, Metal5 and Via4, TopVia1 and TopMetal1 under width, Via4 spacing of 0.21 um | Unit centres of a 25.765 um MIM fall on 2.5 nm, and the two tab vias were 0.40 um apart | Every coordinate snapped to the 5 nm grid, tab vias 0.50 um apart |
| 6.4 | First extraction gave 21 fF between INPLATEP and OUTPLATEP, 24 fF between MIDP and INPLATEP and 71 fF in all on MIDP, where the T-network passes about 0.4 fF and its middle node was estimated at 1 fF of wiring | The three T-network nets ran through the shared spines, connection wires and trunks beside each other | Each local path is drawn as its own group beside its three MIM units, with no T-network net on a trunk, the INPLATE switches in the lower rows, the OUTPLATE switches in the top row and the INPLATE spine outermost. INPLATEP to OUTPLATEP is now 3 aF and MIDP carries 11 fF in all |
| 6.5 | First extraction gave 152 fF between SP and SN and 52 fF between SN and OUTP | The summing-node buses and spines of the capacitor array lay next to each other, and the last top-plate bus of each channel lay next to the first bottom-plate bus | Spines and buses ordered so that SP and SN lie apart and no summing node runs beside the opposite output. SP to SN is now 51 fF and SN to OUTP 4 fF |
| 6.6 | LU.a in the PMOS bias row of ota1 once MPLBP and MPLBN were added | The row's only VDD ties stood at its two ends, 46.9 um apart, so the middle of MPTAIL lay more than 20 um from either | An NWell tie between MPTAIL and MPAUXN |
| 6.7 | NBL.b at the right end of the input-pair well of ota1 | The drawn NWell ended inside the last TAIL tie, whose ntap1 draws its own NWell and nBuLay, and left a notch narrower than 1.5 um | The well runs 0.6 um past the last tie, as the other wells do |
| 6.8 | The settle bench stops at once with "Too few parameters for subcircuit type integ1" (and integ2), on the extraction and on the schematic alike | The xint1 and xint2 calls of benches/settle.sp still pass four local-path phases (ph1 ph1b ph2 ph2b), where both integrators now take six (LP1 LP2 LP1D LP1DB LP2D LP2DB) | The two calls pass ph1 ph2 ph1d ph1db ph2d ph2db, as benches/pole.sp does |
| 6.9 | With integ1 and ota1 simulated from the extraction, ota1's common-mode residual ten cycles after the step is 1.082 % at ff_hot, against 1 % (0.874 % on the schematic ota1) | The drawn output wiring adds load to the common-mode loop, which was already slowed at ff_hot by the wider PMOS cascode | Open. Listed in `signoff/pending` with its figure |
| 6.10 | On the extracted integ1, c2 with its local path is 1.00001 at ff_hot (0.9999845 on the schematic) | The T-networks were solved from fits on the schematic, and the extraction moves b1 from 0.1999 to 0.2026 and the leakage of both stages | The excess came from the fit (6.12). With the states read at the end of PH1, c2 is 0.999847 at ff_hot (run pf_ff, extracted integ1) |
| 6.11 | In 3 of 8 mismatch samples of the pole bench on the extracted integ1, integ2's state runs away to 0.85 V to 1.09 V differential and the fit is void (rms2 up to 7.7e-3) | The pole stimulus is solved for the ideal loop, and without the comparator nothing returns integ2 from the offset that each sample adds | The stimulus runs four segments of 12 cycles, each after a reset that is asserted in the middle of PH2 and released 10 ns into the next PH1, and the fit joins the segments and leaves out the transitions across a reset. The segments were picked on the ideal loop for the smallest variance of c1 and c2 with the states held within 0.47 FS and 0.43 FS under drifts of 0.8 mV and 4 mV a cycle, and within 0.60 FS with integ2's DAC reversed. Each holds as many bits of either sign. In run pf_mc (extracted integ1) the 8 samples give c2 = 0.999831 to 0.999869 with rms2 of 3.0e-6 to 1.3e-5, and integ2's state stays within 0.275 V (samples 2, 6 and 7: 0.999864, 0.999864, 0.999857). The run is 15.2 us long instead of 17.8 us |
| 6.12 | With the states read at the end of PH2, c2 fitted 1.00001 at ff_hot and 1.00003 to 1.00009 at -40 C, 1.32 V on the extracted integ1, and 1.0000065 on the schematic with local path 2 removed. The residuals followed integ1's move during PH1 (correlation 0.75) | Part of the DAC charge reaches integ2 within 0.25 ns after PH2 falls, after that state was read. It grows with the supply, from -2.4e-6 V per bit at ss_cold (1.14 V) and 3e-6 V at 1.2 V to 2.2e-5 V to 3.2e-5 V at 1.32 V. The old stimulus took its bits from the ideal loop, so they were the sign of v2, and the late charge passed for positive feedback on v2. integ1 takes a bit-dependent step of its own at the PH2D fall (1.3e-4 V per bit), which is why its move during PH1 stood in for the bit | Both states are read 0.5 ns before PH1 falls, where integ2 samples integ1, so that each transition holds the whole charge of its bit, and the bits no longer follow the states. Refitted that way, the CI waveforms of the old stimulus already give c2 = 0.99984 to 0.99990 at all six conditions (rms2 1.5e-6 to 6.6e-6). The new stimulus gives 0.999847 to 0.999899 at the six conditions (runs pf_tt, pf_ss and pf_ff, extracted integ1), and at tt, -40 C, 1.32 V each of its four segments alone lies within 2.4e-5 of the others |
| 6.13 | The first runs of the segmented stimulus gave c1 = 1.00002 at tt and 1.00004 at tt, -40 C, 1.32 V on the extracted integ1, with rms1 of 1.8e-4 | The input nets of the drawn integ1 couple into its summing nodes (1.6 fF from INP to SP and 3.1 fF from INN to SN in the extraction), so every input step moves v1 at once by -4.1e-4 of the step, in PH2 as in PH1. The old stimulus stepped its input only three times (-3.5e-4 there). The schematic shows 1.6e-6 | The integ1 fit takes the next input as a third regressor, and b1 is printed as the sum of both input terms. c1 is then 0.999845 at tt and 0.999873 at tt, -40 C, 1.32 V, with rms1 of 2.0e-5 and 2.1e-5 (run pf_tt) |
| 6.14 | Read at the end of PH1, the schematic integ1 gives c1 = 1.000002 at tt, -40 C, 1.32 V with the new stimulus (run pf_tt_sch) and 0.999991 with the old one run by hand, where the old fit gave 0.999933 from the same waveform | integ1's bit-dependent step at the PH2D fall (6.12) had lowered the old c1, as the late DAC charge had raised c2 | None for the rows, which are judged on the extracted integ1 (0.999873 there). On the schematic, integ1 sits at its upper bound at the highest-gain condition |
| 6.15 | With the local paths idle (`--at paths=0`, run pf_tt_bare), c2 is 0.999831 at tt and 0.999854 at tt, -40 C, 1.32 V, 2.6e-5 and 4.3e-5 below the fits with the paths on, where the path bench puts k2 near 9e-6. Stage 1 moves by 4.3e-5 and 4.4e-5 against 3.9e-5 | Not isolated. Each of the four segments gives 4.2e-5 to 4.6e-5 at -40 C, 1.32 V, so the difference is no scatter of the fit. It matches 4.4, where the path switches alone raised c2 by about 3e-5 | Open. Both fits stay below 1, but k2 from the path bench is about a quarter of what local path 2 does to integ2, which `make lpcaps` must allow for |
| 6.16 | With cmfb1's switched capacitors raised from 300 fF to 450 fF (2.25 times the 200 fF coupling capacitors, drawn at 17.32 um and passing DRC and LVS), ota1's common-mode residual ten cycles after the step was 1.072 % at ff_hot (1.082 % before) and rose from 0.42 % to 0.49 % at tt (`signoff sim signoff/harsigma.toml cmfb --corner ff_hot,tt` on the extracted ota1) | The residual is not set by the charge shared per cycle. A slower part of the common-mode loop sets the tail that is left after ten cycles | Not taken. The row stays listed |

## 7. Model and its block simulations

Each failure below was met while the real-number model and its block
simulations (`benches/blocks/`, `harsigma/blocks.py`) were built. A run named
model-data is `make model-data` on 9a5e483 (`signoff sim signoff/harsigma.toml
model` at the three corners, with the extracted ota1), and run c10 is
`signoff sim signoff/harsigma.toml ota model` on aec8fd6, with the redrawn ota1
extracted.

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 7.1 | The model gave 75.5 dB SNDR at tt, 76.6 dB at ss_cold and 74.7 dB at ff_hot for the -6 dBFS tone (run model-data), against 80 dB, and 85.3 dB at tt with its noise off | ota1's input-referred noise was 39 uV rms from 20 Hz to 20 kHz at tt (44 uV at ff_hot), nearly all flicker noise. The input pair (20 um / 0.5 um a side, about 10 um2) gave 23 uV a device and the 1 um / 1 um booster loads MPAUXP and MPAUXN 12 uV each, amplified because the folding sinks sit near the edge of saturation. An SC integrator without correlated double sampling passes its OTA's low-frequency noise to its input one to one, and the plan's budget assumed 4 uV from an input pair of large area | The input pair is 200 um / 1 um a side (40 fingers), which doubles its gm in weak inversion and cuts the input-referred share of every other device, and the booster devices and the shifter bias are longer at the same currents (MNAUX 0.7 um / 4.2 um, MPAUX 4.2 um / 4 um, MPLB 2 um / 2 um). On the extracted ota1 (run c10) its noise is 10.4 uV at tt, 9.0 uV at ss_cold and 11.4 uV at ff_hot, the model gives 82.3 dB, 83.6 dB and 82.2 dB, ota1's gain rises to 76.3 dB to 78.5 dB and its phase margin falls to 68.1 deg to 70.7 deg. Candidates tried on the schematic first are listed in 7.7 |
| 7.2 | The first noise run referred 500 uV rms in band to the Cs1 input, with the 100 Mohm DC paths already noiseless | Below about 160 Hz the DC path, not Cf1, sets the summing node, so the input transfer falls while the OTA's noise gain does not | In the noise cases a 1 GH inductor in series with each DC path opens it above about 1.5 Hz, and the noise is referred to a source in series with the OTA input |
| 7.3 | DC paths of 10 Gohm for the noise cases moved ota1's gain at zero output from 3165 to 2544 | Gate and switch leakage across 10 Gohm shifts the summing-node common mode, as 1.8 found | The DC paths stay at 100 Mohm for the operating point |
| 7.4 | ota1's gain at 0.45 V read 2430 with the input driven on one side, against 1474 with the loop's differential probes | At a differential output the OTA turns input common mode into differential output, which a one-sided source excites | The gain runs are driven by the differential probes alone, and the noise source is switched on only for the noise runs |
| 7.5 | At ss_cold the OTA deck's operating points at 0.40 V to 0.50 V needed gmin stepping, which the deck rejected (run model-data) | Each operating point starts from guesses made for zero output | A completed gmin stepping is accepted after the zero-output point, which gives b and c and must still converge by plain Newton iteration |
| 7.6 | The model's noise was the same for every seed | In Verilator 5.046 a task that passes an inout argument on to a nested task hands it zero in place of the incoming value | The generator state is an indexed array of the module; a test compares the noise of two seeds |
| 7.7 | Candidates for 7.1 on the schematic ota1 (tt, ss_cold and ff_hot): the input pair alone at 40 um / 1 um left 27.8 uV; larger bias legs of the wrong finger width took 22 % of the sink current and 41 deg of phase margin; MPSRC at 96 um / 3 um loaded CMC and raised ota1's common-mode residual to 3.3 % (tt) and 5.5 % (ff_hot); larger sinks as well left 58.7 deg of phase margin at ss_cold; the pair alone at 200 um / 1 um left 16.2 uV at tt and 22.1 uV at ff_hot | Below 13 uV the booster loads and the pair must both grow, and the PMOS sources must stay as they are, because their gate load on CMC slows the common-mode loop | The sizing of 7.1 (11.7 uV, 10.0 uV and 14.6 uV on the schematic) |
| 7.8 | Over the input pair of 7.1 the noise deck read 27 uV on the schematic, of which 24 uV was the shot noise of the pair's gate current (88 pA a device against 19 pA before) | The summing node of the noise case held only capacitance, so the continuous run integrated that current on Cf toward 20 Hz. In the clocked circuit it is a charge of about i T a cycle, about 35 nV referred to the input in band | 10 uF on each summing node of the noise cases shunts every current noise there; the OTA's own voltage noise, referred to the source in series with its input, does not change, and the switches' noise stays in the kT/C term |

## 8. Schematics and the common-mode residual

The runs below used `signoff sim` with ota1 and integ1 from their
extraction. Run cm_bias is the cmfb bench biased from the bias block on a
copy of 6f910c5, and run crossings13 is `signoff sim
signoff/extra/crossings.toml ota cmfb settle` on 6c3c0ab.

| No. | Seen | Cause | Fix |
|---|---|---|---|
| 8.1 | With the cmfb bench biased from the bias block, so that each OTA runs at its corner's own current, ota1's common-mode residual after ten cycles was 0.70 % (tt), 0.08 % (ss_cold) and 1.43 % (ff_hot) in run cm_bias, against 0.78 %, 0.34 % and 1.29 % with the ideal 10 uA references | cmfb1's CC of 200 fF was small against the gate load of MPSRCP and MPSRCN on CMC, so CMC followed only part of the output's common-mode error in each PH1 | CC 600 fF and CS 900 fF (20 um and 24.49 um MIM squares, sheet and integ1 layout). The same copy with these capacitors then gave 0.16 %, 0.26 % and 0.13 % (run cm_caps), the fresh-clone CI run on 8ef8e22 0.16 %, 0.27 % and 0.13 %, and run crossings13 gave 0.16 % to 0.28 % at the four crossings with int1 settling at most 81.7 ns (ff_hot_wcs) |
| 8.2 | A redrawn sheet netlists its unlabelled nets as net1, net2 and so on, while the ota bench's .nodeset lines name 9 internal nets of each OTA and 18 of the bias block, ngspice drops a guess on a missing node with a warning only, and two planted faults are text hunks against the old label lines | The leaves were grids of labels, so every net had a name that some file could rely on | The named nets keep one label each and are listed in each sheet's description. tests/test_leaf_netlists.py compares every leaf with its golden netlist (ports and named nets by name, other nets through a one-to-one map) and tests/test_bench_nodes.py follows every .nodeset and save node through the decks' instances. Both fault patches were cut again against the new sheets |
