# harsigma datasheet

## 1. Description

harsigma is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator in IHP SG13G2 with sg13_lv devices. It runs at
5.12 MHz from 1.14 V to 1.32 V and -40 C to 85 C, and at an oversampling
ratio of 128 it resolves a 20 kHz band with more than 80 dB SNDR. Two
delaying integrators with folded-cascode OTAs and switched-capacitor
common-mode feedback are followed by a StrongARM comparator, whose bit drives
a reference-switching DAC onto the sampling capacitors of both integrators.
Finite OTA gain leaves each integrator pole c a little below 1; a small
positive-feedback T-network of MIM units around each integrator moves it back
toward 1, and the remaining loop coefficients are sized around the
compensated poles. The decimator that follows is not part of the IP.

![Block diagram](block_diagram.png)

## 2. Pins

The pins of the top level (`spice/harsigma.spice`, symbol
`xschem/harsigma.sym`) are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.32 V |
| CLK | input | 5.12 MHz clock, PH1 while high |
| RSTB | input | active-low reset, to be held low until the supply is up wherever a single clean release matters (section 7) |
| INP, INN | input | differential input, common mode 0.60 V +/- 0.05 V |
| VREFP, VREFN | input | references, 0.95 V and 0.25 V, so full scale is 0.70 V differential |
| DOUT | output | bit, valid from 20 ns after the rising edge of CLK until the next rising edge |

The testbench `xschem/testbench/harsigma_tb.sch` places the symbol with
the sources of the modulator bench; its stop time is the parameter `tstop`.

## 3. Operating conditions

The IP is characterised at the three corners below. The references and the
input are supplied by the user through the source impedances of the
modulator bench (10 ohm on each reference, 500 ohm on each input).

| Corner | Process | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.14 V | -40 C | worst case |
| ff_hot | fast | 1.32 V | 85 C | best case |

## 4. Electrical characteristics

Every figure below comes from `signoff run signoff/harsigma.toml` and
`signoff run signoff/integ1.toml` in the fresh-clone run of `.ci/run` on
commit 8ef8e22. The source column says
whether a figure is from the model, from the schematic (every block but
integ1 and ota1) or from the extracted layout (integ1 and ota1, Magic's
capacitance extraction with the parallel fingers joined). Each cell gives the
value at that corner.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR, -6 dBFS at 996 Hz, 20 kHz band | >= 80 dB | 82.0 | 82.4 | 81.8 | model |
| THD, -6 dBFS | <= -90 dBc (stretch) | -92.0 | -91.5 | -90.6 | model |
| Offset, untrimmed | | 0.0 mV | 0.0 mV | 0.0 mV | model |
| Bitstream mean error, half-scale DC input | <= 2 % FS | 0.78 | 0.78 | 0 | schematic with extracted integ1 |
| Model against transistors, bitstream mean | <= 1.5 % FS | 0 | 0 | 0.78 | model and schematic |
| Largest int1 state, half-scale DC | <= 0.45 V | 0.344 | 0.321 | 0.384 | schematic with extracted integ1 |
| Largest int2 state, half-scale DC | <= 0.45 V | 0.235 | 0.199 | 0.290 | schematic with extracted integ1 |
| Supply power, references excluded | <= 0.6 mW at tt | 0.361 | 0.355 | 0.398 | schematic with extracted integ1 |
| int1 settling to 0.1 % after a full-scale step | <= 90 ns | 69.3 | 77.5 | 59.7 | extracted integ1 |
| ota1 DC gain | >= 60 dB | 77.0 | 78.5 | 76.3 | extracted ota1 |
| ota2 DC gain | >= 60 dB | 73.7 | 74.0 | 73.3 | schematic |
| ota1 phase margin, lower of PH1 and PH2 | >= 60 deg | 77.0 | 72.4 | 78.5 | extracted ota1 |
| ota2 phase margin, lower of PH1 and PH2 | >= 60 deg | 82.8 | 84.0 | 81.2 | schematic |
| ota1 common-mode residual, 10 cycles after a step | <= 1 % | 0.16 | 0.27 | 0.13 | extracted ota1 |
| ota2 common-mode residual, 10 cycles after a step | <= 1 % | 0.23 | 0.08 | 0.42 | schematic |
| ota1 input noise, 20 Hz to 20 kHz | | 10.4 uV | 9.0 uV | 11.4 uV | extracted ota1, .noise |
| Bias start-up after a 1 us supply ramp | <= 20 us | 0 | 0 | 0 | schematic |

The model's noise is an estimate from ngspice's .noise, because ngspice has
no periodic noise analysis. Its OTA gain over output is taken with the
common-mode loop open at the measurement frequency, which overstates the
gain at large swing, so the THD may be optimistic. The offset is 0.0 mV at
every corner because the model's only offset source is capacitor mismatch
against a difference of input and reference common modes, which is zero at
the bench's levels. With four fixed-seed mismatch samples at tt the
bitstream mean error is 0 % to 0.78 % FS.

## 5. Leakage compensation

Each integrator follows v[n+1] = c v[n] + b x[n]. The table below gives c
with the local path at every corner, from the pole bench's fit on
transistors (extracted integ1) and from the model, whose c is the sum of two
terms: the leak that the OTA's DC gain and the capacitor ratios give, and the
path's k from the path bench's charge. A transistor fit without the local
paths on the present extraction has not been run, so that column is left
out; the only stored fits without the paths belong to an earlier circuit.

| Corner | c1, pole bench | c1, model (gain term + k1) | c2, pole bench | c2, model (gain term + k2) |
|---|---|---|---|---|
| tt | 0.999890 | 0.999972 + 3.86e-5 = 1.000010 | 0.999857 | 0.999854 + 8.87e-6 = 0.999863 |
| ss_cold | 0.999886 | 0.999976 + 3.87e-5 = 1.000015 | 0.999846 | 0.999860 + 8.75e-6 = 0.999868 |
| ff_hot | 0.999891 | 0.999969 + 3.86e-5 = 1.000008 | 0.999849 | 0.999847 + 9.03e-6 = 0.999856 |
| -40 C, 1.32 V (highest gain), worst of three | 0.999916 | | 0.999899 | |

The pole rows (0.9985 to 1.0000) are judged on the pole bench's c, which
stays below 1 at every corner and at the highest-gain condition; eight
mismatch samples at tt give c1 = 0.999888 to 0.999895 and c2 = 0.999846 to
0.999879. The transistor first integrator leaks about 1.2e-4 more than its
DC gain predicts, so the model's c1 sits just above 1; the cause is not
isolated, and the static gain leaves out the phase's finite settling and the
switches' charge, which are the likely sources. The gap costs nothing
measurable: across c1 and c2 from 0.998 to 1.0005 the model's SNDR at ff_hot
stays between 81.4 dB and 82.3 dB (`make sweep`, section 6).

## 6. Typical curves

The output spectrum at the worst corner (ff_hot) is shown below for the
-6 dBFS tone over 2^18 cycles with a Hann window. The noise floor in band is
the white estimate of the OTA and kT/C noise.

![Output spectrum](spectrum.png)

SNDR against input amplitude at ff_hot is shown below. It peaks at 82.9 dB
at -5 dBFS and falls to 51 dB at 0 dBFS, where the loop overloads.

![SNDR against input](sndr_amplitude.png)

The pole c of both integrators with the local paths is shown below, from the
pole bench on transistors and from the model.

![Integrator poles](poles.png)

The first integrator's response to a full-scale step on the extracted integ1
at ss_cold is shown below, with the 0.1 % band about its final value and the
90 ns limit. The first 5 ns are the kick of the bottom-plate step through
Cs1 and Cf1.

![int1 settling](settle.png)

The curves are drawn by `make datasheet` (`scripts/datasheet.py`) from the
run folders of the signoff run above and from the model parameters in
`data/model/`, which `make model-data` copies from the model bench (the
present files from the model bench of that run, by `python -m harsigma.sweep
collect`).

## 7. Power-up and reset

RST is asserted while RSTB is low and is also held by the power-good
detector, which releases it for the last time once the bias current is above
about 70 % of its final value. During a supply ramp as fast as 1 us it can
release and assert RST again before then, so RSTB must be held low until the
supply is up wherever a single clean release matters. While RST is asserted,
each integrator's summing nodes are held at VCMX and its outputs are shorted
together, so the modulator starts from a zero state. The bias reaches 90 %
of its final current within the 1 us supply ramp at every corner (startup
bench), and with RSTB released at 3 us the modulator leaves reset 3.00 us
after the ramp starts. The first 32 cycles after the release are settling
cycles. RSTB also restarts the modulator after an overload.

## 8. Layout of integ1

integ1, the first integrator with ota1, cmfb1, its switches, Cs1, Cf1 and the
local-path T-networks, is drawn by `layout/integ1.py` and measures
321.0 um x 604.1 um (`make layout` on 6c3c0ab). Cs1 and Cf1 of both sides are 24 unit MIMs in a
common-centroid core inside a ring of dummies. ota1's input pair lies in a
row of its own in common centroid, with a well tie between its pieces. DRC
in the kit's KLayout deck passes with no error and LVS matches.

![integ1 layout](integ1_layout.png)

## 9. Schematics

Every leaf cell is an xschem sheet in `xschem/`, drawn as a circuit with the
reason for each device size beside it. The three below are drawn by `make
schematics` from xschem's own SVG export. ota1 is the PMOS-input folded
cascode of the first integrator, with gain-boosted NMOS cascodes and its bias
legs on the left. The comparator is a StrongARM latch followed by a NAND
set-reset hold. The clock generator makes the two non-overlapping phases,
their complements and the delayed phases for bottom-plate sampling.

![ota1](schematic_ota1.png)

![Comparator](schematic_comparator.png)

![Clock generator](schematic_clockgen.png)

## 10. Rows not yet met

Every binding row is met. The stretch row below is missed and gates
nothing, and two parts of the design, listed in `signoff/pending`, are not
finished.

| Row | Best figure | Reason |
|---|---|---|
| sndr_stretch | 81.8 dB at ff_hot (goal 86 dB) | the ideal loop gives about 85 dB, so the goal lies above what this loop reaches |
| lpcaps_solve | | the T-networks are not solved again for the present circuit |
| integ1_input_coupling | | the input wiring couples 1.6 fF and 3.1 fF into the summing nodes |
