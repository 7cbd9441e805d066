* ----------------------------------------------------------------------------
* harsigma.spice               second-order modulator top level
* ----------------------------------------------------------------------------

.include integ2.spice
.include lpcaps.spice
.include wires.spice

.subckt harsigma VDD VSS CLK RSTB INP INN VREFP VREFN DOUT

* clocks and bias
xclock   CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS clockgen
xbias    IBIAS1 IBIAS2 VCMX VCMO RSTB RST RSTN VDD VSS bias

* loop
xint1    INP INN BOTP BOTN V1P V1N PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+        PH1 PH2 PH1D PH1DB PH2D PH2DB RST RSTN VCMX VCMO IBIAS1 VDD VSS integ1
xint2    V1P V1N DACP DACN V2P V2N PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+        PH1 PH2 PH1D PH1DB PH2D PH2DB RST RSTN VCMX VCMO IBIAS2 VDD VSS integ2
xcompare V2P V2N PH1 DOUT DB VDD VSS comparator
xdac     DOUT DB PH2D PH2DB VREFP VREFN BOTP BOTN DACP DACN VDD VSS dac

* estimated wire loads between blocks
cw1p     V1P   VSS 10f
cw1n     V1N   VSS 10f
cw2p     V2P   VSS 8f
cw2n     V2N   VSS 8f
cwbp     BOTP  VSS 15f
cwbn     BOTN  VSS 15f
cwdp     DACP  VSS 8f
cwdn     DACN  VSS 8f
cwd      DOUT  VSS 10f
cwdb     DB    VSS 10f
cwp1     PH1   VSS 40f
cwp1b    PH1B  VSS 40f
cwp1d    PH1D  VSS 40f
cwp1db   PH1DB VSS 40f
cwp2     PH2   VSS 40f
cwp2b    PH2B  VSS 40f
cwp2d    PH2D  VSS 40f
cwp2db   PH2DB VSS 40f
cwrst    RST   VSS 20f
cwrstn   RSTN  VSS 20f
.ends harsigma
