# harsigma

harsigma is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the front end of an instrumentation sensor
interface. It is built in IHP SG13G2 with sg13_lv devices at 1.2 V (1.14 V to
1.32 V, -40 C to 85 C), is clocked at 5.12 MHz and is used with an
oversampling ratio of 128, so the signal band is 20 kHz. Finite OTA gain
leaves each integrator pole c a little below 1. A small positive-feedback
T-network of MIM units around each integrator moves c back toward 1, and its
capacitor ratios are solved once from integrator fits on transistors at every
corner and at the highest-gain condition (-40 C, 1.32 V). The first
integrator is drawn, and every bench that holds it simulates its extraction. A
real-number model in Verilator, whose parameters come from short block
simulations at each corner, gives SNDR and THD, and is held against the
transistor bitstream. The datasheet is `doc/datasheet.md`.

![Block diagram](doc/block_diagram.png)

The block diagram is drawn by `scripts/block_diagram.py`.

## 1. Results

The rows below come from `signoff run signoff/harsigma.toml` and
`signoff run signoff/integ1.toml` in the fresh-clone run of `.ci/run` on
commit 8ef8e22 (section 4.2). integ1 and ota1 are
simulated from their extracted layouts (Magic, capacitance only, parallel
fingers joined), every other block from its schematic with estimated wire
loads, and the model rows from the real-number model. Each cell gives the
worst value at that corner; "-" means the row is not run there. The
mismatch rows run 8 (pole) or 4 (modulator) fixed-seed samples at tt. Rows
marked pending stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| ota1_dc_gain | >= 60 dB | 77.0 | 78.5 | 76.3 | ota | met |
| ota2_dc_gain | >= 60 dB | 73.7 | 74.0 | 73.3 | ota | met |
| ota1_phase_margin (lower of PH1 and PH2) | >= 60 deg | 77.0 | 72.4 | 78.5 | ota | met |
| ota2_phase_margin (lower of PH1 and PH2) | >= 60 deg | 82.8 | 84.0 | 81.2 | ota | met |
| ota1_cm_overshoot | <= 5 % | 0 | 0 | 0.005 | cmfb | met |
| ota2_cm_overshoot | <= 5 % | 0.016 | 0 | 0.029 | cmfb | met |
| ota1_cm_settling | <= 1 % | 0.16 | 0.27 | 0.13 | cmfb | met |
| ota2_cm_settling | <= 1 % | 0.23 | 0.08 | 0.42 | cmfb | met |
| int1_settling | <= 90 ns | 69.3 | 77.5 | 59.7 | settle | met |
| int1_pole | 0.9985 to 1 | 0.999890 | 0.999886 | 0.999891 | pole | met |
| int2_pole | 0.9985 to 1 | 0.999857 | 0.999846 | 0.999849 | pole | met |
| int1_pole_mismatch | 0.9985 to 1 | 0.999888 to 0.999895 | - | - | pole | met |
| int2_pole_mismatch | 0.9985 to 1 | 0.999846 to 0.999879 | - | - | pole | met |
| function_tt | <= 2 % FS | 0.78 | - | - | modulator | met |
| dc_mean | <= 2 % FS | 0.78 | 0.78 | 0 | modulator | met |
| dc_mean_mismatch | <= 2 % FS | 0 to 0.78 | - | - | modulator | met |
| int1_swing | <= 0.45 V | 0.344 | 0.321 | 0.384 | modulator | met |
| int2_swing | <= 0.45 V | 0.235 | 0.199 | 0.290 | modulator | met |
| power | <= 0.6 mW | 0.361 | - | - | modulator | met |
| bias_startup | <= 20 us | 0 | 0 | 0 | startup | met |
| ota1_gain_cold_high (-40 C, 1.32 V) | >= 60 dB | 80.0 | 80.5 | 79.6 | ota | met |
| ota2_gain_cold_high (-40 C, 1.32 V) | >= 60 dB | 76.4 | 76.5 | 76.2 | ota | met |
| int1_pole_cold_high (-40 C, 1.32 V) | 0.9985 to 1 | 0.999910 | 0.999916 | 0.999901 | pole | met |
| int2_pole_cold_high (-40 C, 1.32 V) | 0.9985 to 1 | 0.999899 | 0.999899 | 0.999894 | pole | met |
| sndr (model) | >= 80 dB | 82.0 | 82.4 | 81.8 | model | met |
| model_agreement | <= 1.5 % FS | 0 | 0 | 0.78 | modulator | met |
| sndr_stretch (model) | >= 86 dB | 82.0 | 82.4 | 81.8 | model | stretch, missed |
| thd_stretch (model) | <= -90 dBc | -92.0 | -91.5 | -90.6 | model | stretch, met |

`signoff run signoff/harsigma.toml` ended `SIGNOFF PASS`, with all 26 spec
items met. Both planted faults of that configuration were caught: the ota1
cascode bias by ota1_dc_gain (57.8 dB at tt, 56.7 dB at ff_hot, 60.3 dB at
ss_cold) and the DAC swap by sndr (26.3 dB to 26.4 dB, the model's weights
into integ2 of -0.141 V and +0.141 V for the bits +1 and -1). `signoff run signoff/integ1.toml` ended
`SIGNOFF PASS`: DRC with zero errors in the kit's KLayout deck, LVS matched,
int1_settling on the extracted integ1, and its layout fault caught by LVS.
`signoff/pending` still holds two parts that are not finished, lpcaps_solve
and integ1_input_coupling, which gate no row.

ota1_cm_settling is met since cmfb1's CC grew from 200 fF to 600 fF and its
CS from 300 fF to 900 fF. The 200 fF CC had moved CMC too little against the
gate load of ota1's output sources, which left 1.43 % at ff_hot once the
cmfb bench took its bias currents from the bias block
(`doc/failures.md` 1.12 and 8.1).

The pole bench drives both integrators open-loop in four reset segments of
12 cycles, with inputs and bits fixed in advance, and the fit reads both
states at the end of PH1, where integ2 samples integ1. The fit of integ1
carries the next input as a regressor as well, because the extracted input
wiring couples into the summing nodes (`doc/failures.md` 6.11 to 6.13).
Read at the end of PH2 and driven by bits that followed v2, the fits had put
c2 above 1 (1.00001 at ff_hot, up to 1.00009 at -40 C, 1.32 V).

The modulator runs from a 0 V supply ramp with no operating point, and every
run, at each corner and in each mismatch sample, converts the whole 256
counted cycles. The deck places simulator breakpoints through the clock
generator's gate chain for 3 ns after every clock edge and on to 10.5 ns
after every rising edge, where the comparator resolves, and runs at
reltol = 1e-3 with a 5 ns step limit (`doc/failures.md` 5.15).
Without the breakpoints the transient stopped with "Timestep too small" at
ss_cold, ff_hot and in the mismatch samples (`doc/failures.md`, item 3.4).

No figure is given for OTA gain over the output swing. The ota bench prints
one for ota1 at 0.45 V and for ota2 at 0.30 V differential output, but it
drives CMC from a servo through 1 Mohm into 1 F. The common-mode loop is
then open at the 10 Hz measurement point, which overstates the gain at large
swing. The specification sets the gain at zero differential output. The bias
current that the ota bench takes from the bias block is given below (same CI
run).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias current from the bias block (uA) | 10.31 | 11.58 | 9.43 |

With the local paths idle (`signoff sim ... pole --at paths=0` on the
extracted integ1, before ota1's input pair grew), c2 was 0.999831 at tt and 0.999854 at tt, -40 C, 1.32 V,
so local path 2 raised it by 2.6e-5 and 4.3e-5, about four times what the
path bench predicts (`doc/failures.md` 6.15). The T-networks are still those
solved from the schematic fits, and are to be solved again from the pole
runs (row lpcaps_solve).

## 2. Use

Two commands cover normal work. The first runs the whole modulator at the
typical corner and prints its figures. The second builds the netlists and the
layout, runs the measurement tests and signs off every configuration in
`signoff/`.

    make sim
    make check

`.ci/run` installs what the check needs (make and patch, and Verilator and
g++ where the machine lacks them, from Debian, and numpy, scipy, matplotlib
and pytest from PyPI into `build/venv`), runs `make check` and prints
`signoff/pending`.

The other targets are listed below. None of them runs in CI.

| Target | Does |
|---|---|
| `make model CORNER=ff_hot` | the model alone from `data/model/ff_hot.json`, 2^18 cycles at -6 dBFS, its spectrum into `build/model/` |
| `make sweep CORNER=ff_hot` | SNDR against input amplitude and against c1 and c2 into `build/model/` |
| `make model-data` | the model bench at the three corners, its parameters copied into `data/model/` |
| `make datasheet` | the datasheet's plots in `doc/` from the last signoff run and `data/model/` |
| `make fits`, `make lpcaps` | pole fits at every corner and the T-network solve (section 3.4) |
| `make crossings` | every bench once at the four crossings (section 4.3) |
| `make schematics` | a PNG of every leaf sheet into `build/schematics/`, and those of ota1, the comparator and the clock generator into `doc/` |
| `make golden` | the golden leaf netlists of `tests/test_leaf_netlists.py`, only in a commit that changes a circuit on purpose |

The tools below must be on the machine. The check stops with a message when
one is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs DRC, LVS, extraction and every bench at every corner and judges each figure |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| KLayout | the integ1 layout script and its picture |
| Magic and netgen | extraction and LVS, run by signoff (`make joined` runs `signoff extract`) |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | devices, models, PCells and xschem symbols |
| Verilator and g++ | the real-number model |
| python3 with numpy and scipy | measurements, coefficient solver |
| rsvg-convert (Debian package librsvg2-bin) | `make schematics` only, so CI does not install it |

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
| RSTB | input | active-low reset, to be held low until the supply is up wherever a single clean release matters (the internal power-good detector can release early during a fast ramp) |
| INP, INN | input | differential input, common mode 0.60 V +/- 0.05 V |
| VREFP, VREFN | input | references, 0.95 V and 0.25 V, so full scale is 0.70 V differential |
| DOUT | output | bit, valid from 20 ns after the rising edge of CLK until the next rising edge |

### 3.2 Blocks

Leaf cells are xschem schematics in `xschem/`, each drawn as a circuit with
wires and the reason for each size beside its device. Labels sit only on
ports and on the internal nets that a bench, the layout script or a planted
fault names, and each sheet's description lists those nets.
`tests/test_leaf_netlists.py` holds every leaf to its golden netlist in
`tests/cases/netlists/` (written by `make golden`), with ports and the
listed nets compared by name and every other net through a one-to-one map,
and `tests/test_bench_nodes.py` checks that every node of a .nodeset or save
line exists. The integrators and the top level are SPICE subcircuits in
`spice/`. Estimated wire loads of the integrators sit in `spice/wires.spice`;
the drawn integ1 takes the empty `integ1_wires` of `layout/no_wires.spice`
instead, because its extraction carries its own wiring.

| Block | Source | Contents |
|---|---|---|
| clockgen | `xschem/clockgen.sch` | non-overlapping phases with delayed copies for bottom-plate sampling and buffered complements |
| ota1, ota2 | `xschem/ota1.sch`, `xschem/ota2.sch` | PMOS-input folded cascodes with regulated NMOS cascodes; in ota1 a PMOS follower shifts the folding node into each booster, so the folding node sits near 0.2 V at every corner, and a 200 um / 1 um input pair keeps its in-band input noise near 10 uV |
| cmfb1, cmfb2 | `xschem/cmfb1.sch`, `xschem/cmfb2.sch` | switched-capacitor common-mode feedback |
| tgate, nswitch, pswitch | `xschem/` | switches by voltage range (below 0.4 V NMOS, above 0.8 V PMOS, between them a 0.5 um gate pair) |
| localpath | `xschem/localpath.sch` | switches of the leakage-compensating T-network, its input plate on the delayed phases |
| lpcaps1, lpcaps2 | `spice/lpcaps.spice` | T-network capacitors, written by `harsigma/solver.py` |
| integ1, integ2 | `spice/integ1.spice`, `spice/integ2.spice` | the two integrators; Cs1 and Cf1 are 2 and 10 units of a 25.765 um MIM per side |
| comparator | `xschem/comparator.sch` | StrongARM strobed by PH1 with a NAND latch |
| dac | `xschem/dac.sch` | reference switches onto the Cs1 bottom plates and the Cd2 plates |
| bias | `xschem/bias.sch` | constant-gm reference with an rppd resistor and start-up, VCMX and VCMO divider, power-good detector |

### 3.3 Layout

integ1 is drawn by one KLayout script, `layout/integ1.py` (`make layout`,
which writes `build/gds/integ1.gds` and `build/gds/ota1.gds`). Every device
and MIM unit is a kit PCell placed at explicit coordinates. Cs1 and Cf1 of
both sides are 24 unit MIMs (0.9999 pF each) in a common-centroid 5 by 5 core
inside a ring of 25 dummy units tied to VSS. Each unit has one top-plate
strap. The local paths are drawn beside their T-network units, and ota1 is its
own cell with its input pair in common centroid and its mirrors
interdigitated, so that the ota bench can simulate it extracted alone. The
picture below is drawn by `layout/plot.py`.

![integ1 layout](doc/integ1_layout.png)

Magic writes every finger of a drawn transistor as its own device (314 in
integ1 and 256 in ota1 since the input pair grew to 40 fingers a side). `make joined` extracts both cells through
`signoff/extra/extract.toml` and joins the fingers that share their four
nets, model, w and l into one kit device with m equal to their count and
the junction areas and perimeters averaged per finger
(`harsigma/fingers.py`), which leaves 68 and 26 devices. m gives exactly the
currents and charges of the separate fingers, while the kit's ng would
change the model's gate charge (`doc/failures.md` 5.13). That netlist is
the `extracted` of both cells in `signoff/harsigma.toml` and
`signoff/integ1.toml`, so every bench simulates it. signoff compares it with
the schematic and with the capacitance of its own extraction, and LVS still
runs on the layout.

The drawn cells have the sizes below, the bounding boxes of the cells that
`make layout` wrote on 6c3c0ab, where cmfb1's capacitors grew.

| Cell | Width x height | Area |
|---|---|---|
| integ1 | 321.0 um x 604.1 um | 193,903 um2 |
| ota1 | 149.4 um x 96.7 um | 14,447 um2 |

About half of the integ1 box is empty, so the cell can still be compacted.
The lpcaps1 units are drawn 1.145 um square, 5 nm larger than the schematic,
because a 1.14 um square is below the kit's least MIM area (rule MIM.f);
LVS accepts the difference within its 1 %.

`signoff/integ1.toml` (kind analog) judges integ1 alone: DRC in the kit's
KLayout deck, LVS, extraction and int1_settling at its three corners. Its
settle bench also holds clockgen, bias, dac and integ2, which are not drawn;
it reads them from the fixtures in `build/fixtures` (`make fixtures`, xschem
netlists with their subcircuit line kept), because a configuration of kind
analog fails a row whose bench holds a configured cell with no layout.

### 3.4 Coefficients

`make fits` runs the path bench and the pole bench at every corner and at
the highest-gain condition, repeats each pole run with the local paths idle
on the same stimulus and at halved tolerances, and writes
`data/integrator_fits.json` (written by `harsigma/fits.py`). `make lpcaps`
then solves the T-networks into `spice/lpcaps.spice`, with k taken as the
capacitor ratio times the largest path ratio that the path bench measures.
The solver holds k at no more than half of the smallest leakage 1 - c found.
Its test reproduces the compensation case of the reference thesis (An
Automatic Architecture Generator for Sigma-Delta Modulators Considering
Component Non-idealities, section 5.2.3).

The committed `spice/lpcaps.spice` and `data/integrator_fits.json` are still
those of the earlier solve (a shunt of 3 units in lpcaps1 and 520 units in
lpcaps2). `make fits` has not been run in full since the local paths moved
to bottom-plate timing, ota1's booster changed and integ1 was drawn, so the
T-networks are not yet solved again (row lpcaps_solve of `signoff/pending`).
The runs that were made are in the table below, on schematics at the base
tolerance, from pole runs of 2026-12-23 with the earlier stimulus and the
states read at the end of PH2.

| Condition | c1, paths idle | c1, paths on | c2, paths idle | c2, paths on |
|---|---|---|---|---|
| tt | 0.9998556 | 0.9998968 | 0.9998478 | 0.9998786 |
| tt, -40 C, 1.32 V | 0.9998905 | 0.9999291 | 0.9999630 | 1.000016 |

Turning the paths on raised c1 by 4.1e-5 (tt), against 3.9e-5 from the path
bench, while c2 rose by 3.1e-5 against 8.9e-6. At tt, relaxing the pole
deck's step limit from 1 ns to 2 ns moved c1 by 2.0e-7 and c2 by 6.8e-7,
within their last printed digit.

### 3.5 Model

The real-number model, `model/harsigma_model.sv`, runs one modulator cycle a
clock in Verilator (`model/driver.cpp`, built by `harsigma/model.py` without
-march). Each integrator is v[n+1] = c v[n] + b x[n] with b and c computed
every cycle from its OTA's gain at the present output, read from a measured
table, and from its capacitor ratios, plus the local path's k. The DAC levels
and weights, the comparator, capacitor mismatch, kT/C and OTA noise are as
listed below. Each state is held within the ends of its OTA table, so a loop
that runs away still gives a figure. The OTA table is taken with the
common-mode loop open at the measurement frequency, as in the ota bench
(section 1), so the model's b and c at large states, and its THD, may be
optimistic.

| Parameter | Block simulation | Deck |
|---|---|---|
| OTA gain over output, -0.5 V to 0.5 V, both OTAs | AC gain at 10 Hz at each output level, in the integrating-phase loops of the ota bench | `benches/blocks/ota.sp` |
| OTA input noise, 20 Hz to 20 kHz | .noise referred to a source in series with the OTA input, bench elements noiseless, summing-node current noise shunted | `benches/blocks/ota.sp` |
| Cs1/Cf1, Cs2/Cf2, Cd2/Cf2 | the kit's cap_cmim units of both integrators at 1 MHz | `benches/blocks/caps.sp` |
| k1, k2 | the path bench's charge per volt over Cf | `benches/path.sp` |
| DAC levels into integ1, weights into integ2 | 13 cycles of the dac with the schematic integ2 and a Cs1 load, the bit alternating, w2 fitted with c2 v2 and b2 v1 known | `benches/blocks/dac.sp` |

Each deck takes its corner's models from `$SIGNOFF_HEADER` and every
configured cell from `$SIGNOFF_NETLIST`, so ota1 is its extraction, and a
deck fails on a redefined subcircuit, an ngspice error or an operating point
that needed stepping at zero output. The noise is white per cycle with the
in-band power of the estimate: 4kT/Cs1 for the switches of integ1 and the
OTA's in-band input noise times the oversampling ratio. It is an estimate
from .noise, because ngspice has no periodic noise analysis. Capacitor
mismatch is drawn per side from the kit's cap_cmim mismatch model (a
relative sigma of 1 % over the square root of the unit area in um2, SG13G2
ngspice capacitor library, cap_cmim), with a fixed seed.

The `model` bench (`harsigma/benches.py model`) runs one set of block
simulations and 2^18 model cycles with a coherent -6 dBFS tone at 996 Hz,
and prints sndr_db, thd_dbc and offset_mv with the model's b1, c1, b2, c2,
DAC weights and noise. `harsigma/spectrum.py` takes SNDR and THD through a
Hann window over the 20 kHz band. The `modulator` bench runs its transistor
deck itself and, in the three unseeded corner runs, runs the same block
simulations and 256 model cycles from the transistor states at cycle 32 with
the same input and no noise or mismatch, and prints mean_agreement_pct. The
mismatch samples print their transistor figures alone.

`make model-data` writes each corner's parameters to `data/model/` from the
model bench (generated, with the commit in each file). `make model` runs the
model alone from those in a few seconds and writes its spectrum to
`build/model/`, and `make sweep` writes SNDR against input amplitude and
against c1 and c2.

The sweeps below were made by `make sweep CORNER=ff_hot` on 8ef8e22, from
the model parameters of ff_hot (the worst corner) in `data/model/`, written
by the model bench of the fresh-clone run of section 4.2, with the model's
noise on. SNDR against input amplitude is given below.

| Input (dBFS) | -100 | -80 | -60 | -40 | -20 | -10 | -5 | 0 |
|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | -10.5 | 8.8 | 27.6 | 48.5 | 68.8 | 78.3 | 82.9 | 51.2 |

The peak SNDR is 82.9 dB at -5 dBFS, and at 0 dBFS the loop overloads. With
k1 or k2 moved so that c1 or c2 at zero output runs from 0.998 to 1.0005,
the SNDR at -6 dBFS stays between 81.6 dB and 82.3 dB (c1) and between
81.4 dB and 81.9 dB (c2), so the loop does not depend on the last 1e-4 of
either pole. `make model CORNER=ff_hot` gives 81.8 dB SNDR and -90.6 dBc THD
in about 2 s.

## 4. Verification

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the
corners of the locked limits, with `post` scripts in `harsigma/` for the
figures that need a waveform. The cmfb, settle, pole, path and modulator
benches start from a 0 V supply with no operating point (uic), and their
posts reject a log that shows gmin stepping, source stepping or a transient
operating point. The ota bench takes a true operating point by plain Newton
iteration, with each OTA case biased by its own bias block. The measurement
code has its own tests in `tests/`.

### 4.1 Planted faults

Each fault below is a patch in `tests/cases/` that signoff applies to a copy
of the project, and each must turn a passing item into a failing one.

| Fault | Patch | Must fail |
|---|---|---|
| ota1_cascode_bias | MPBPC of ota1 at L = 0.2 um, in the schematic and in the layout script | ota1_dc_gain (51.3 dB to 53.2 dB on the extracted ota1, each run at a true operating point) |
| integ1_cf1_open_strap | the top-plate strap of one Cf1 unit left out of the layout | LVS of integ1 |
| dac_swap | the drains of the Cd2 plate switches labelled the other way round inside the dac | sndr (26.3 dB to 26.4 dB, the model's DAC weight into integ2 reversed) |

Since ota1's input pair grew, its fault leaves the gain at ss_cold at
60.3 dB, within the limit, so it is caught at tt and ff_hot only.

### 4.2 Run time

Each bench's run time below was read from its run folders (first file
written to last file closed) in the `signoff run` of `.ci/run` on a fresh
clone of commit 8ef8e22 with an empty HOME, with eight runs sharing the
eight cores of the CI host and no other work. The whole of `.ci/run` took 23
minutes and 149.9 CPU-minutes (user time of `time bash .ci/run`). A second
fresh-clone run, of ba9cafb (8ef8e22 with only documents and data changed),
took 163.1 CPU-minutes, and a third, of 8c5b1c9 (also a test and two
Makefile targets outside CI changed), took 171.5. A fourth, of dfdbb69
(documents only), took 258.6 CPU-minutes and 38 minutes. In it every bench's
runs took 1.6 to 1.9 times as long as in the run of 8ef8e22 (longest
modulator run 1442 s against 895 s, longest pole run 270 s against 150 s),
with the same verdicts and the same worst figure in every row. The 150
CPU-minutes that a 2-core host allows is therefore not held reliably, and
258.6 CPU-minutes on 2 cores would exceed the 120-minute limit. The figure
stands as row ci_cpu_time in `signoff/pending`. The spread between runs of
one circuit has reached 109 CPU-minutes. Earlier fresh-clone runs took 157
(44e83c3) and 156 (60274b2) CPU-minutes, and 139 (fd49ebd) and 115 (83b0cae)
before the model bench. All four runs ended `SIGNOFF PASS` for harsigma.toml
and integ1.toml, with 217 tests passed.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| ota (harsigma.toml) | 6 | 5 | 22 |
| cmfb | 3 | 222 | 651 |
| settle (harsigma.toml) | 3 | 93 | 251 |
| settle (integ1.toml) | 3 | 69 | 207 |
| pole | 14 | 150 | 1868 |
| startup | 3 | 5 | 13 |
| modulator, with the agreement in its three unseeded runs | 7 | 895 | 5488 |
| model | 3 | 92 | 219 |
| dac_swap and ota1 faults (their benches at three corners on a copy) | 6 | | 93 s wall |
| pytest, 217 tests (leaf netlists and bench nodes about 3 s) | | | 18 s wall |

The cmfb bench now holds the bias block as well, and its three runs took
651 s against 667 s on 44e83c3, so the change adds no measurable time.

The model bench, its fault and the agreement add about 13 CPU-minutes: one
set of block simulations takes 53 s to 85 s (its longest deck, the path
bench, about 27 s at tt and the DAC deck about 20 s), and each run folder
builds the Verilator model once (about 14 CPU-seconds; -O0 would save 4 of
them and cost a second of model run). The rest of the growth came with the
larger ota1 and from run-to-run spread, which reached 24 CPU-minutes
between the two earlier runs of the same circuit.

The path, clockgen, comparator and dac benches feed no row, so `signoff run`
skips them; they are run with `signoff sim` while designing. Three changes
brought the run time down from 336 CPU-minutes. Every bench simulates ota1
and integ1 with their parallel fingers joined (section 3.3,
`doc/failures.md` 5.13). The pole deck runs at reltol = 5e-4, where halving
the tolerances moves c2 by 3.2e-7 (5.14), and drives the local-path phases
from its own sources (5.16). The modulator deck keeps its finest
breakpoints only where the comparator resolves and takes a 5 ns step limit
(5.15).

### 4.3 Crossings

Each block's shortest bench is run outside CI (`make crossings`,
configuration `signoff/extra/crossings.toml`) at four crossings of the
locked corners.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.14 V | -40 C | typical |
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.14 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

The ota, cmfb and settle benches were run on the present circuit, commit
6c3c0ab with cmfb1 at CC = 600 fF and CS = 900 fF, by `signoff sim
signoff/extra/crossings.toml ota cmfb settle` (run crossings13), with integ1
and ota1 simulated from their extraction and the cmfb bench biased from the
bias block. Every row below is met at every crossing.

| Bench and figure | Limit | ss_cold_low | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| ota: ota1 gain (dB) | >= 60 | 78.0 | 74.1 | 77.5 | 76.7 |
| ota: ota2 gain (dB) | >= 60 | 73.5 | 71.4 | 72.9 | 73.6 |
| ota: ota1 phase margin, lower phase (deg) | >= 60 | 72.0 | 78.9 | 71.7 | 78.8 |
| ota: ota2 phase margin, lower phase (deg) | >= 60 | 83.0 | 81.5 | 81.8 | 83.0 |
| ota: bias current (uA) | | 12.77 | 9.16 | 14.21 | 7.45 |
| cmfb: ota1 residual after 10 cycles (%) | <= 1 | 0.21 | 0.17 | 0.16 | 0.28 |
| cmfb: ota1 overshoot (%) | <= 5 | 0.001 | 0 | 0.003 | 0.004 |
| cmfb: ota2 residual after 10 cycles (%) | <= 1 | 0.011 | 0.43 | 0.083 | 0.47 |
| cmfb: ota2 overshoot (%) | <= 5 | 0.041 | 0 | 0.090 | 0.032 |
| settle: int1 settling, slower step (ns) | <= 90 | 69.9 | 59.2 | 62.3 | 81.7 |

int1 settling at ff_hot_wcs keeps 8.3 ns of margin, against the 86.9 ns that
the crossings3 run gave there before ota1's input pair grew. The larger CC
and CS of cmfb1 raised ota1's phase margin at every crossing, from 67.7 to
72.0 deg in the run cross_ota on aec8fd6 to 71.7 to 78.9 deg.

The other benches were last run at the crossings on earlier circuits and
have not been run there since ota1's input pair grew and cmfb1's capacitors
changed. The path and modulator runs are run crossings3 on commit ed53943,
with the modulator deck still at reltol = 1e-4. The startup, clockgen,
comparator, dac and pole runs are runs crossings_short and crossings_pole on
commit a870bcd.

| Bench and figure | ss_cold_low | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| startup: start (us) | 0 | 0 | 0 | 0 |
| comparator: errors, resolve time (ns) | 0, 1.18 | 0, 0.52 | 0, 1.18 | 0, 0.44 |
| dac: settling constant (ns) | 0.76 | 0.67 | 0.76 | 0.68 |
| path: path1 and path2 charge ratio | 0.972, 0.999 | 0.970, 0.999 | 0.969, 0.998 | 0.975, 1.000 |
| pole: c1 with its local path | 0.999825 | 0.999833 | 0.999807 | 0.999899 |
| pole: c2 with its local path | 0.999825 | 0.999827 | 0.999785 | 0.999854 |
| modulator: mean error (% FS) | 0.78 | 0.78 | 0 | 0 |
| modulator: int1 and int2 swing (V) | 0.379, 0.277 | 0.349, 0.241 | 0.375, 0.267 | 0.345, 0.231 |
| modulator: power (mW) | 0.393 | 0.327 | 0.437 | 0.323 |

clockgen ran at every crossing with its phase edges in order, and every
modulator run converted the whole 256 counted cycles.

Design failures met on the way are kept in `doc/failures.md`, and the design
review with the cases it found in `doc/design_review.rst`.
