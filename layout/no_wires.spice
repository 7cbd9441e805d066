* ----------------------------------------------------------------------------
* no_wires.spice               integ1 wire loads, left to extraction
* ----------------------------------------------------------------------------
* The drawn integ1 carries its wiring in its extracted netlist, so the
* estimated loads of spice/wires.spice are empty here for LVS.

.subckt integ1_wires SP SN TOPP TOPN BOTP BOTN OUTP OUTN CMC MIDP MIDN VSS
.ends integ1_wires
