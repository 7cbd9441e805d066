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

* Cs1 2.0 pF as two drawn units of 1.0 pF, top plate on the summing side
xcsp1   TOPP BOTP cap_cmim w=25.765u l=25.765u
xcsp2   TOPP BOTP cap_cmim w=25.765u l=25.765u
xcsn1   TOPN BOTN cap_cmim w=25.765u l=25.765u
xcsn2   TOPN BOTN cap_cmim w=25.765u l=25.765u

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

* Cf1 10.0 pF as ten drawn units, top plate on the summing node
xcfp1   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp2   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp3   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp4   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp5   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp6   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp7   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp8   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp9   SP OUTP cap_cmim w=25.765u l=25.765u
xcfp10  SP OUTP cap_cmim w=25.765u l=25.765u
xcfn1   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn2   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn3   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn4   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn5   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn6   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn7   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn8   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn9   SN OUTN cap_cmim w=25.765u l=25.765u
xcfn10  SN OUTN cap_cmim w=25.765u l=25.765u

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
