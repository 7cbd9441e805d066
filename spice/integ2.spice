* ----------------------------------------------------------------------------
* integ2.spice                 second switched-capacitor integrator
* ----------------------------------------------------------------------------
* Cs2 and Cd2 share their top plates. OUTP - OUTN follows the sampled
* V1P - V1N and falls with DACP - DACN.

.subckt integ2 V1P V1N DACP DACN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ LP1 LP2 LP1D LP1DB LP2D LP2DB RST RSTN VCMX VCMO IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Amplifier and common-mode loop
* ----------------------------------------------------------------------------

xota    SP SN OUTN OUTP CMC VBCM IBIAS VDD VSS ota2
xcmfb   OUTP OUTN CMC VCMO VBCM PH1 PH1B PH2 PH2B VDD VSS cmfb2

* ----------------------------------------------------------------------------
* Sampling and DAC capacitors
* ----------------------------------------------------------------------------

* integ1 outputs and VCMO are mid-rail, so transmission gates
xinp    V1P BOTP PH1D PH1DB VDD VSS tgate
xinn    V1N BOTN PH1D PH1DB VDD VSS tgate
xbcmp   BOTP VCMO PH2D PH2DB VDD VSS tgate
xbcmn   BOTN VCMO PH2D PH2DB VDD VSS tgate
xdcmp   DACP VCMO PH1D PH1DB VDD VSS tgate
xdcmn   DACN VCMO PH1D PH1DB VDD VSS tgate

* Cs2 250 fF and Cd2 100 fF, top plates on the shared node
xcsp    TOPP BOTP cap_cmim w=12.9u l=12.9u m=1
xcsn    TOPN BOTN cap_cmim w=12.9u l=12.9u m=1
xcdp    TOPP DACP cap_cmim w=8.15u l=8.15u m=1
xcdn    TOPN DACN cap_cmim w=8.15u l=8.15u m=1

xtcmp   TOPP VCMX PH1 VSS nswitch
xtcmn   TOPN VCMX PH1 VSS nswitch
xtsp    TOPP SP PH2 VSS nswitch
xtsn    TOPN SN PH2 VSS nswitch

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

* Cf2 500 fF
xcfp    SP OUTP cap_cmim w=18.2u l=18.2u m=1
xcfn    SN OUTN cap_cmim w=18.2u l=18.2u m=1

* ----------------------------------------------------------------------------
* Leakage-compensating local paths
* ----------------------------------------------------------------------------

xlpp    OUTP INPLATEP MIDP OUTPLATEP SP LP1 LP2 LP1D LP1DB LP2D LP2DB VCMX VCMO VDD VSS localpath
xlpn    OUTN INPLATEN MIDN OUTPLATEN SN LP1 LP2 LP1D LP1DB LP2D LP2DB VCMX VCMO VDD VSS localpath
xlcp    INPLATEP MIDP OUTPLATEP VSS lpcaps2
xlcn    INPLATEN MIDN OUTPLATEN VSS lpcaps2

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

xrsp    SP VCMX RST VSS nswitch
xrsn    SN VCMX RST VSS nswitch
xrout   OUTP OUTN RST RSTN VDD VSS tgate

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xwires  SP SN TOPP TOPN BOTP BOTN OUTP OUTN CMC MIDP MIDN VSS integ2_wires

.ends integ2
