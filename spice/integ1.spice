* ----------------------------------------------------------------------------
* integ1.spice                 first switched-capacitor integrator
* ----------------------------------------------------------------------------
* Each input side drives the summing node whose feedback capacitor ends on the
* OTA's opposite output, so OUTP - OUTN follows (INP - INN) - (BOTP - BOTN).

.subckt integ1 INP INN BOTP BOTN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ LP1 LP2 LP1D LP1DB LP2D LP2DB RST RSTN VCMX VCMO IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Amplifier and common-mode loop
* ----------------------------------------------------------------------------

xota    SP SN OUTN OUTP CMC VBCM IBIAS VDD VSS ota1
xcmfb   OUTP OUTN CMC VCMO VBCM PH1 PH1B PH2 PH2B VDD VSS cmfb1

* ----------------------------------------------------------------------------
* Sampling capacitors, bottom-plate sampled
* ----------------------------------------------------------------------------

* input at 0.43 V to 0.78 V, so transmission gates
xinp    INP BOTP PH1D PH1DB VDD VSS tgate
xinn    INN BOTN PH1D PH1DB VDD VSS tgate

* Cs1 2.0 pF, top plate on the summing side
xcsp    TOPP BOTP cap_cmim w=36.5u l=36.5u m=1
xcsn    TOPN BOTN cap_cmim w=36.5u l=36.5u m=1

* top plates at VCMX, so NMOS
xtcmp   TOPP VCMX PH1 VSS nswitch
xtcmn   TOPN VCMX PH1 VSS nswitch

* PH2 transfer, two switches in parallel to keep the time constant near 1 ns at ss
xtsp1   TOPP SP PH2 VSS nswitch
xtsp2   TOPP SP PH2 VSS nswitch
xtsn1   TOPN SN PH2 VSS nswitch
xtsn2   TOPN SN PH2 VSS nswitch

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

* Cf1 10.0 pF, top plate on the summing node
xcfp    SP OUTP cap_cmim w=81.6u l=81.6u m=1
xcfn    SN OUTN cap_cmim w=81.6u l=81.6u m=1

* ----------------------------------------------------------------------------
* Leakage-compensating local paths
* ----------------------------------------------------------------------------

xlpp    OUTP INPLATEP MIDP OUTPLATEP SP LP1 LP2 LP1D LP1DB LP2D LP2DB VCMX VCMO VDD VSS localpath
xlpn    OUTN INPLATEN MIDN OUTPLATEN SN LP1 LP2 LP1D LP1DB LP2D LP2DB VCMX VCMO VDD VSS localpath
xlcp    INPLATEP MIDP OUTPLATEP VSS lpcaps1
xlcn    INPLATEN MIDN OUTPLATEN VSS lpcaps1

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

xrsp    SP VCMX RST VSS nswitch
xrsn    SN VCMX RST VSS nswitch
xrout   OUTP OUTN RST RSTN VDD VSS tgate

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xwires  SP SN TOPP TOPN BOTP BOTN OUTP OUTN CMC MIDP MIDN VSS integ1_wires

.ends integ1
