v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* harsigma.sym                 second-order modulator top level
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path harsigma.sym]]/../spice/harsigma.spice])"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 110 80 -110 80 {}
L 4 -110 80 -110 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -130 -50 -110 -50 {}
L 4 -130 -30 -110 -30 {}
L 4 -130 -10 -110 -10 {}
L 4 -130 10 -110 10 {}
L 4 -130 30 -110 30 {}
L 4 -130 50 -110 50 {}
L 4 110 0 130 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -132.5 27.5 -127.5 32.5 {name=CLK dir=in}
B 5 -132.5 47.5 -127.5 52.5 {name=RSTB dir=in}
B 5 -132.5 -52.5 -127.5 -47.5 {name=INP dir=in}
B 5 -132.5 -32.5 -127.5 -27.5 {name=INN dir=in}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VREFP dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=VREFN dir=in}
B 5 127.5 -2.5 132.5 2.5 {name=DOUT dir=out}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {CLK} -105 23 0 0 0.2 0.2 {}
T {RSTB} -105 43 0 0 0.2 0.2 {}
T {INP} -105 -57 0 0 0.2 0.2 {}
T {INN} -105 -37 0 0 0.2 0.2 {}
T {VREFP} -105 -17 0 0 0.2 0.2 {}
T {VREFN} -105 3 0 0 0.2 0.2 {}
T {DOUT} 105 -7 0 1 0.2 0.2 {}
T {@symname} 10 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
