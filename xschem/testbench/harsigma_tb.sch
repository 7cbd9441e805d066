v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {harsigma_tb.sch  modulator testbench, half-scale DC input} 0 -620 0 0 0.4 0.4 {}
T {Start xschem in xschem/, or put xschem/ on XSCHEM_USER_LIBRARY_PATH, so that harsigma.sym is found.
The leaf cells are read from build/fixtures, which make fixtures writes.
Setting the Tcl variable tstop (xschem --tcl 'set tstop 20n') shortens the run from 59.5 us.} 0 -580 0 0 0.25 0.25 {}
N 100 -430 100 -500 {}
N 100 -500 170 -500 {}
N 170 -440 540 -440 {}
N 540 -440 540 -50 {}
N 540 -50 570 -50 {}
N 100 -370 100 -350 {}
C {vsource.sym} 100 -400 0 0 {name=Vinp value="pwl(0 0 \{ramp\} \{0.6 + vin / 2\})" savecurrent=false}
C {res.sym} 170 -470 0 0 {name=Rinp value=500 m=1}
C {gnd.sym} 100 -350 0 0 {name=l1 lab=GND}
C {lab_wire.sym} 540 -440 0 0 {name=p1 sig_type=std_logic lab=INP}
N 100 -250 100 -320 {}
N 100 -320 170 -320 {}
N 170 -260 500 -260 {}
N 500 -260 500 -30 {}
N 500 -30 570 -30 {}
N 100 -190 100 -170 {}
C {vsource.sym} 100 -220 0 0 {name=Vinn value="pwl(0 0 \{ramp\} \{0.6 - vin / 2\})" savecurrent=false}
C {res.sym} 170 -290 0 0 {name=Rinn value=500 m=1}
C {gnd.sym} 100 -170 0 0 {name=l2 lab=GND}
C {lab_wire.sym} 500 -260 0 0 {name=p2 sig_type=std_logic lab=INN}
N 100 -70 100 -140 {}
N 100 -140 170 -140 {}
N 170 -80 460 -80 {}
N 460 -80 460 -10 {}
N 460 -10 570 -10 {}
N 100 -10 100 10 {}
C {vsource.sym} 100 -40 0 0 {name=Vrefp value="pwl(0 0 \{ramp\} 0.95)" savecurrent=false}
C {res.sym} 170 -110 0 0 {name=Rrefp value=10 m=1}
C {gnd.sym} 100 10 0 0 {name=l3 lab=GND}
C {lab_wire.sym} 460 -80 0 0 {name=p3 sig_type=std_logic lab=VREFP}
N 100 110 100 40 {}
N 100 40 170 40 {}
N 170 100 440 100 {}
N 440 100 440 10 {}
N 440 10 570 10 {}
N 100 170 100 190 {}
C {vsource.sym} 100 140 0 0 {name=Vrefn value="pwl(0 0 \{ramp\} 0.25)" savecurrent=false}
C {res.sym} 170 70 0 0 {name=Rrefn value=10 m=1}
C {gnd.sym} 100 190 0 0 {name=l4 lab=GND}
C {lab_wire.sym} 440 100 0 0 {name=p4 sig_type=std_logic lab=VREFN}
N 100 290 100 220 {}
N 100 220 170 220 {}
N 170 280 480 280 {}
N 480 280 480 30 {}
N 480 30 570 30 {}
N 100 350 100 370 {}
C {vsource.sym} 100 320 0 0 {name=Vclock value="pulse(0 \{vdd\} \{clkstart\} 1n 1n \{period / 2 - 1n\} \{period\})" savecurrent=false}
C {res.sym} 170 250 0 0 {name=Rclock value=100 m=1}
C {gnd.sym} 100 370 0 0 {name=l5 lab=GND}
C {lab_wire.sym} 480 280 0 0 {name=p5 sig_type=std_logic lab=CLK}
N 100 470 100 400 {}
N 100 400 170 400 {}
N 170 460 520 460 {}
N 520 460 520 50 {}
N 520 50 570 50 {}
N 100 530 100 550 {}
C {vsource.sym} 100 500 0 0 {name=Vrstb value="pwl(0 0 \{release\} 0 \{release + 2n\} \{vdd\})" savecurrent=false}
C {res.sym} 170 430 0 0 {name=Rrstb value=1k m=1}
C {gnd.sym} 100 550 0 0 {name=l6 lab=GND}
C {lab_wire.sym} 520 460 0 0 {name=p6 sig_type=std_logic lab=RSTB}
N 700 -100 700 -220 {}
N 620 -220 700 -220 {}
N 700 -220 900 -220 {}
N 620 -160 620 -140 {}
N 900 -160 900 -140 {}
N 900 -80 900 -60 {}
C {capa.sym} 620 -190 0 0 {name=Cbypass value=1n m=1}
C {gnd.sym} 620 -140 0 0 {name=l7 lab=GND}
C {res.sym} 900 -190 0 0 {name=Rsupply value=0.5 m=1}
C {vsource.sym} 900 -110 0 0 {name=Vsupply value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {gnd.sym} 900 -60 0 0 {name=l8 lab=GND}
C {lab_wire.sym} 700 -220 0 0 {name=p7 sig_type=std_logic lab=VDD}
N 700 100 700 140 {}
C {gnd.sym} 700 140 0 0 {name=l9 lab=GND}
N 830 0 980 0 {}
N 980 60 980 80 {}
C {capa.sym} 980 30 0 0 {name=Cdout value=10f m=1}
C {gnd.sym} 980 80 0 0 {name=l10 lab=GND}
C {lab_wire.sym} 980 0 0 0 {name=p8 sig_type=std_logic lab=DOUT}
C {harsigma.sym} 700 0 0 0 {name=xdut}
C {code_shown.sym} 1150 -600 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerDIO.lib dio_tt
"}
C {code_shown.sym} 1150 -400 0 0 {name=CELLS only_toplevel=true
format="tcleval( @value )"
value="
* cells of [set harsigma_root [file normalize [xschem get current_dirname]/../..]]
.include $harsigma_root/spice/integ1.spice
.include $harsigma_root/build/fixtures/bias.spice
.include $harsigma_root/build/fixtures/clockgen.spice
.include $harsigma_root/build/fixtures/cmfb1.spice
.include $harsigma_root/build/fixtures/cmfb2.spice
.include $harsigma_root/build/fixtures/comparator.spice
.include $harsigma_root/build/fixtures/dac.spice
.include $harsigma_root/build/fixtures/localpath.spice
.include $harsigma_root/build/fixtures/nswitch.spice
.include $harsigma_root/build/fixtures/ota1.spice
.include $harsigma_root/build/fixtures/ota2.spice
.include $harsigma_root/build/fixtures/pswitch.spice
.include $harsigma_root/build/fixtures/tgate.spice
"}
C {code_shown.sym} 1150 -40 0 0 {name=NGSPICE only_toplevel=true
format="tcleval( @value )"
value="
.param vdd       = 1.2
.param tstop     = [expr \{[info exists ::tstop] ? $::tstop : \{59.5u\}\}]
.param period    = 195.3125n
.param ramp      = 1u
.param clkstart  = 1.5u
.param release   = 3u
.param fullscale = 0.70
.param vin       = \{fullscale / 2\}
.temp 27

* Each clock edge sets off the clockgen cascade and the comparator strobe.
* A Newton step across them can fail, and the kit's OSDI devices retry from
* the failed iterate. These sources, which load nothing but their own
* resistors, put breakpoints every 0.25 ns for 3 ns after each edge, then
* every 0.5 ns up to 10.5 ns after each rising edge.
vbreak0  break0  0 pulse(0 1 \{clkstart + 0\}       0.25n 0.25n \{period / 2 - 0.25n\} \{period\})
vbreak1  break1  0 pulse(0 1 \{clkstart + 0.5n\}    0.25n 0.25n \{period / 2 - 0.25n\} \{period\})
vbreak2  break2  0 pulse(0 1 \{clkstart + 1n\}      0.25n 0.25n \{period / 2 - 0.25n\} \{period\})
vbreak3  break3  0 pulse(0 1 \{clkstart + 1.5n\}    0.25n 0.25n \{period / 2 - 0.25n\} \{period\})
vbreak4  break4  0 pulse(0 1 \{clkstart + 2n\}      0.25n 0.25n \{period / 2 - 0.25n\} \{period\})
vbreak5  break5  0 pulse(0 1 \{clkstart + 2.5n\}    0.25n 0.25n \{period / 2 - 0.25n\} \{period\})
vbreak6  break6  0 pulse(0 1 \{clkstart + 3n\}      0.5n  0.5n  0.5n                   \{period\})
vbreak7  break7  0 pulse(0 1 \{clkstart + 5n\}      0.5n  0.5n  0.5n                   \{period\})
vbreak8  break8  0 pulse(0 1 \{clkstart + 7n\}      0.5n  0.5n  0.5n                   \{period\})
vbreak9  break9  0 pulse(0 1 \{clkstart + 9n\}      0.5n  0.5n  0.5n                   \{period\})
rbreak0  break0  0 1meg
rbreak1  break1  0 1meg
rbreak2  break2  0 1meg
rbreak3  break3  0 1meg
rbreak4  break4  0 1meg
rbreak5  break5  0 1meg
rbreak6  break6  0 1meg
rbreak7  break7  0 1meg
rbreak8  break8  0 1meg
rbreak9  break9  0 1meg

.options method=gear num_threads=1 rshunt=1e12 pivrel=1e-2 reltol=1e-3 klu

* every node starts at 0 V with the supply, so no operating point
.tran 0.5n \{tstop\} 0 5n uic

.control
save clk dout xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.rst i(vsupply) vdd
run
set wr_singlescale
set wr_vecnames
wrdata harsigma_tb.txt clk dout xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.rst i(vsupply) vdd
.endc
"}
