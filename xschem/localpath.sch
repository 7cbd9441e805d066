v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {localpath.sch  leakage-compensation T-network switches} -400 -420 0 0 0.4 0.4 {}
T {Input plate: IN (integrator output, mid-rail) in PH1D, VCMO in PH2D, so 0.5 um gates.
Middle node: reset to VCMX in PH1. Output plate: VCMX in PH1, summing node in PH2.
The input-plate switches open on the delayed phases, after MID and the output plate
are released, so their channel charge cannot reach the floating middle node.
The capacitors are in lpcaps1/lpcaps2, sized by the coefficient solver.
Devices are minimum width because their junctions load the middle and output plates,
which sets the path ratio together with the shunt.} -400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MNIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -320 -150 0 0 {name=l2 lab=PH1D}
C {lab_pin.sym} -280 -120 0 1 {name=l3 lab=INPLATE}
C {lab_pin.sym} -280 -150 0 1 {name=l4 lab=VSS}
T {0.5u/0.5u: input plate sees only 2 fF} -260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MPIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=PH1DB}
C {lab_pin.sym} -280 30 0 1 {name=l7 lab=INPLATE}
C {lab_pin.sym} -280 0 0 1 {name=l8 lab=VDD}
T {0.5u/0.5u: pairs MNIN} -260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MNCM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l9 lab=VCMO}
C {lab_pin.sym} -120 -150 0 0 {name=l10 lab=PH2D}
C {lab_pin.sym} -80 -120 0 1 {name=l11 lab=INPLATE}
C {lab_pin.sym} -80 -150 0 1 {name=l12 lab=VSS}
T {0.5u/0.5u: VCMO to input plate} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MPCM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l13 lab=VCMO}
C {lab_pin.sym} -120 0 0 0 {name=l14 lab=PH2DB}
C {lab_pin.sym} -80 30 0 1 {name=l15 lab=INPLATE}
C {lab_pin.sym} -80 0 0 1 {name=l16 lab=VDD}
T {0.5u/0.5u: pairs MNCM} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MNMID l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l17 lab=MID}
C {lab_pin.sym} 80 -150 0 0 {name=l18 lab=PH1}
C {lab_pin.sym} 120 -120 0 1 {name=l19 lab=VCMX}
C {lab_pin.sym} 120 -150 0 1 {name=l20 lab=VSS}
T {0.3u/0.13u: VCMX is low, smallest junction on the middle node} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNOUT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l21 lab=OUTPLATE}
C {lab_pin.sym} 280 -150 0 0 {name=l22 lab=PH1}
C {lab_pin.sym} 320 -120 0 1 {name=l23 lab=VCMX}
C {lab_pin.sym} 320 -150 0 1 {name=l24 lab=VSS}
T {0.3u/0.13u: output plate to VCMX} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNOUT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=OUTPLATE}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=PH2}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=VSS}
T {0.3u/0.13u: smallest overlap onto the summing node} 340 -50 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=INPLATE}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=MID}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=OUTPLATE}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=PH1}
C {ipin.sym} -300 -280 0 0 {name=p8 lab=PH2}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=PH1D}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=PH1DB}
C {ipin.sym} -300 -220 0 0 {name=p14 lab=PH2D}
C {ipin.sym} -300 -200 0 0 {name=p15 lab=PH2DB}
C {iopin.sym} -200 -300 0 0 {name=p10 lab=VCMX}
C {iopin.sym} -200 -280 0 0 {name=p11 lab=VCMO}
C {iopin.sym} -200 -260 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p13 lab=VSS}
