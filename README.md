# harsigma

harsigma is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the front end of an instrumentation sensor
interface. It is built in IHP SG13G2 with sg13_lv devices at 1.2 V (1.14 V to
1.32 V, -40 C to 85 C), is clocked at 5.12 MHz and is used with an
oversampling ratio of 128, so the signal band is 20 kHz. Finite OTA gain
leaves each integrator pole c a little below 1. A small positive-feedback
T-network of MIM units around each integrator moves c back toward 1, and its
capacitor ratios are solved once from integrator fits on transistors at every
corner and at the highest-gain condition (-40 C, 1.32 V).

![Block diagram](doc/block_diagram.png)

The block diagram is drawn by `scripts/block_diagram.py`.

## 1. Results

The modulator rows below come from `signoff run signoff/harsigma.toml`
(signoff 1.6c) in `.ci/run` on a fresh clone of this tree. The other rows
come from the previous such run, on the same circuits and benches, which
this tree has not changed; the worst figure of each of those rows in this
run's report equals the worst cell of its row here. All are on schematics with estimated wire loads. Each
cell gives the worst value at that corner; "-" means the row is not run
there. The mismatch rows run 8 (pole) or 4 (modulator) fixed-seed samples at
tt. Rows marked pending stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| ota1_dc_gain | >= 60 dB | 69.8 | 70.0 | 67.8 | ota | met |
| ota2_dc_gain | >= 60 dB | 73.8 | 74.7 | 73.2 | ota | met |
| ota1_phase_margin (lower of PH1 and PH2) | >= 60 deg | 93.4 | 95.1 | 89.3 | ota | met |
| ota2_phase_margin (lower of PH1 and PH2) | >= 60 deg | 82.9 | 84.3 | 81.1 | ota | met |
| ota1_cm_overshoot | <= 5 % | 0.004 | 0.42 | 0 | cmfb | met |
| ota2_cm_overshoot | <= 5 % | 0.011 | 0.057 | 0.001 | cmfb | met |
| ota1_cm_settling | <= 1 % | 0.15 | 0.40 | 0.91 | cmfb | met |
| ota2_cm_settling | <= 1 % | 0.24 | 0.06 | 0.42 | cmfb | met |
| int1_settling | <= 90 ns | 60.1 | 71.0 | 56.8 | settle | met |
| int1_pole | 0.9985 to 1 | 0.999943 | 0.999963 | 0.999904 | pole | met |
| int2_pole | 0.9985 to 1 | 0.999887 | 0.999833 | 1.000013 | pole | pending |
| int1_pole_mismatch | 0.9985 to 1 | 0.999939 to 0.999950 | - | - | pole | met |
| int2_pole_mismatch | 0.9985 to 1 | 0.999602 to 0.999926 | - | - | pole | met |
| function_tt | <= 2 % FS | 0.78 | - | - | modulator | met |
| dc_mean | <= 2 % FS | 0.78 | 0 | 0 | modulator | met |
| dc_mean_mismatch | <= 2 % FS | 0 to 0.78 | - | - | modulator | met |
| int1_swing | <= 0.45 V | 0.348 | 0.345 | 0.351 | modulator | met |
| int2_swing | <= 0.45 V | 0.243 | 0.238 | 0.247 | modulator | met |
| power | <= 0.6 mW | 0.359 | - | - | modulator | met |
| bias_startup | <= 20 us | 0 | 0 | 0 | startup | met |
| ota1_gain_cold_high (-40 C, 1.32 V) | >= 60 dB | 72.7 | 72.7 | 72.7 | ota | met |
| ota2_gain_cold_high (-40 C, 1.32 V) | >= 60 dB | 76.8 | 77.1 | 76.5 | ota | met |
| int1_pole_cold_high (-40 C, 1.32 V) | 0.9985 to 1 | 0.999900 | 0.999912 | 0.999898 | pole | met |
| int2_pole_cold_high (-40 C, 1.32 V) | 0.9985 to 1 | 1.000057 | 1.000009 | 1.000080 | pole | pending |
| sndr, model_agreement | >= 80 dB, <= 1.5 % FS | not built | not built | not built | model | pending |
| sndr_stretch, thd_stretch | >= 86 dB, <= -90 dBc | not built | not built | not built | model | stretch, gates nothing |

Every modulator run, at each corner and in each mismatch sample, runs the
whole 256 counted cycles. The deck places simulator breakpoints through the
clock generator's gate chain after every clock edge and runs at
reltol = 1e-4. Without them the transient stopped with "Timestep too small" at
ss_cold, ff_hot and in the mismatch samples (`doc/failures.md`, item 3.4).
The modulator also shows int1_peak_v = 0.709 V (the continuous peak, kick
included) at tt.

The pole bench fits each integrator without its local path (first half of the
run) and with it (second half). The plot below is drawn by
`scripts/pole_plot.py` from the same run.

![Integrator poles](doc/poles.png)

The plan's own targets that are not rows are met except one. OTA gain over
the +/-0.225 V state swing at 1.14 V reaches only 43.3 dB (ota1) and 58.0 dB
(ota2) at ss_cold in the ota bench, against 60 dB (`doc/failures.md` 1.10).

## 2. Use

Two commands cover normal work. The first runs the whole modulator at the
typical corner and prints its figures. The second builds the netlists, runs
the measurement tests and signs off every configuration in `signoff/`.

    make sim
    make check

`.ci/run` installs what the check needs (make and patch from Debian, and
numpy, scipy, matplotlib and pytest from PyPI into `build/venv`), runs
`make check` and prints `signoff/pending`.

The tools below must be on the machine. The check stops with a message when
one is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs every bench at every corner and judges each figure |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | devices, models and xschem symbols |
| python3 with numpy and scipy | measurements, coefficient solver |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run
that ends `SIGNOFF OPEN` has every failing item listed in `signoff/pending`,
which holds every row not met yet (with the figure it reached) and every part
not built yet.

## 3. Design

### 3.1 Ports

The top level is the SPICE subcircuit `harsigma` in `spice/harsigma.spice`.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.32 V |
| CLK | input | 5.12 MHz clock, PH1 while high |
| RSTB | input | active-low reset, also held by the internal power-good detector |
| INP, INN | input | differential input, common mode 0.60 V +/- 0.05 V |
| VREFP, VREFN | input | references, 0.95 V and 0.25 V, so full scale is 0.70 V differential |
| DOUT | output | bit, valid from 20 ns after the rising edge of CLK until the next rising edge |

### 3.2 Blocks

Leaf cells are xschem schematics in `xschem/`, with the reason for each size
beside the device. The integrators and the top level are SPICE subcircuits in
`spice/`. Estimated wire loads of the integrators sit in `spice/wires.spice`,
so that a drawn integrator can drop them.

| Block | Source | Contents |
|---|---|---|
| clockgen | `xschem/clockgen.sch` | non-overlapping phases with delayed copies for bottom-plate sampling and buffered complements |
| ota1, ota2 | `xschem/ota1.sch`, `xschem/ota2.sch` | PMOS-input folded cascodes with regulated NMOS cascodes |
| cmfb1, cmfb2 | `xschem/cmfb1.sch`, `xschem/cmfb2.sch` | switched-capacitor common-mode feedback |
| tgate, nswitch, pswitch | `xschem/` | switches by voltage range (below 0.4 V NMOS, above 0.8 V PMOS, between them a 0.5 um gate pair) |
| localpath | `xschem/localpath.sch` | switches of the leakage-compensating T-network |
| lpcaps1, lpcaps2 | `spice/lpcaps.spice` | T-network capacitors, written by `harsigma/solver.py` |
| integ1, integ2 | `spice/integ1.spice`, `spice/integ2.spice` | the two integrators |
| comparator | `xschem/comparator.sch` | StrongARM strobed by PH1 with a NAND latch |
| dac | `xschem/dac.sch` | reference switches onto the Cs1 bottom plates and the Cd2 plates |
| bias | `xschem/bias.sch` | constant-gm reference with an rppd resistor and start-up, VCMX and VCMO divider, power-good detector |

### 3.3 Coefficients

`make fits` runs the pole bench at every corner and writes the fits of the
integrators without their local paths, and the poles with them, to
`data/integrator_fits.json` (written by `harsigma/fits.py`). `make lpcaps`
then solves the T-networks into `spice/lpcaps.spice`. The committed data file
was put together by the functions of `harsigma/fits.py` from the post logs of
pole-bench runs made before the present T-networks (the shunt units of each
row say which); the tt rows come from the 64-cycle stimulus before its 12
settling cycles were added. It is to be collected again with `make fits`. The solver holds k at no
more than half of the smallest leakage 1 - c found, and scales the capacitor
ratio by the largest path gain measured on transistors, because the circuit's
k ran 1.1 to 2 times above the ratio at the first sizes. With the large shunt
that this gives integ2, k2 falls far less than the ratio, so int2_pole is not
met yet. Its test reproduces
the compensation case of the reference thesis (An Automatic Architecture
Generator for Sigma-Delta Modulators Considering Component Non-idealities,
section 5.2.3).

## 4. Verification

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the
corners of the locked limits, with `post` scripts in `harsigma/` for the
figures that need a waveform. The measurement code has its own tests in
`tests/`. The planted fault `tests/cases/ota1_cascode_bias.patch` moves
ota1's cascode bias, and the ota bench must then miss `ota1_dc_gain`.

Each bench's run time below was read from its run folders (deck written to
log closed) in the `signoff run` of `.ci/run` on a fresh clone of this tree
with an empty HOME, with eight runs sharing the eight cores of the CI host.
The pole row was read while its last run, at ff_hot, -40 C, 1.32 V, was
still going, so it counts that run at its time so far. The whole of `.ci/run` took 57 minutes and 396 CPU-minutes and
ended `SIGNOFF OPEN` with exit 0. Every modulator run now converts to the
end, so CI is well over the 150 CPU-minutes that a 2-core host allows
(listed in `signoff/pending` as ci_cpu_time).

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| ota | 6 | 2 | 11 |
| cmfb | 3 | 172 | 503 |
| settle | 3 | 190 | 510 |
| pole | 14 | at least 873 | at least 9548 |
| startup | 3 | 4 | 11 |
| modulator | 7 | 1913 | 12714 |

The clockgen, comparator and dac benches feed no row, so `signoff run`
skips them; they are run with `signoff sim` while designing.

Design failures met on the way are kept in `doc/failures.md`, and the design
review with the cases it found in `doc/design_review.rst`.
