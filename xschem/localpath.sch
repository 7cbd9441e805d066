v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {localpath.sch  leakage-compensation T-network switches} -260 -420 0 0 0.4 0.4 {}
T {Input plate: IN (integrator output, mid-rail) in PH1D, VCMO in PH2D, so 0.5 um gates.
Middle node: reset to VCMX in PH1. Output plate: VCMX in PH1, summing node in PH2.
The input-plate switches open on the delayed phases, after MID and the output plate
are released, so their channel charge cannot reach the floating middle node.
The capacitors are in lpcaps1/lpcaps2, sized by the coefficient solver.
Devices are minimum width because their junctions load the middle and output plates,
which sets the path ratio together with the shunt.
Named internal nets: none} -260 -380 0 0 0.25 0.25 {}
T {Input plate} -260 -150 0 0 0.3 0.3 {}
T {Middle and output plates} -260 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MNIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/0.5u: input plate sees only 2 fF} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 1 {name=MPIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: pairs MNIN} -140 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=MNCM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/0.5u: VCMO to input plate} 1380 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 1 {name=MPCM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: pairs MNCM} 800 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 1 {name=MNMID l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u: VCMX is low, smallest junction on the middle node} 60 290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MNOUT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u: output plate to VCMX} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MNOUT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u: smallest overlap onto the summing node} 1040 290 0 0 0.2 0.2 {}
C {iopin.sym} -100 -60 0 1 {name=p1 lab=IN}
C {iopin.sym} 1380 60 0 0 {name=p2 lab=INPLATE}
C {iopin.sym} 120 200 0 1 {name=p3 lab=MID}
C {iopin.sym} 980 200 0 0 {name=p4 lab=OUTPLATE}
C {iopin.sym} 980 360 0 0 {name=p5 lab=OUT}
C {ipin.sym} 320 240 0 1 {name=p6 lab=PH1}
C {ipin.sym} 840 300 0 0 {name=p8 lab=PH2}
C {ipin.sym} 240 0 0 0 {name=p7 lab=PH1D}
C {ipin.sym} 60 0 0 1 {name=p9 lab=PH1DB}
C {ipin.sym} 1180 0 0 0 {name=p14 lab=PH2D}
C {ipin.sym} 1000 0 0 1 {name=p15 lab=PH2DB}
C {iopin.sym} 120 360 0 1 {name=p10 lab=VCMX}
C {iopin.sym} 840 -60 0 1 {name=p11 lab=VCMO}
C {iopin.sym} -240 -220 0 0 {name=p12 lab=VDD}
C {iopin.sym} -240 -190 0 0 {name=p13 lab=VSS}
N -100 -60 0 -60 {}
N 0 -60 300 -60 {}
N 0 -60 0 -30 {}
N 300 -60 300 -30 {}
N 0 30 0 60 {}
N 0 60 300 60 {}
N 300 30 300 60 {}
N 300 60 940 60 {}
N 940 30 940 60 {}
N 940 60 1240 60 {}
N 1240 30 1240 60 {}
N 1240 60 1380 60 {}
N 40 0 60 0 {}
N 260 0 240 0 {}
N 0 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VDD}
N 300 0 380 0 {}
C {lab_pin.sym} 380 0 0 1 {name=l2 lab=VSS}
N 840 -60 940 -60 {}
N 940 -60 1240 -60 {}
N 940 -60 940 -30 {}
N 1240 -60 1240 -30 {}
N 980 0 1000 0 {}
N 1200 0 1180 0 {}
N 940 0 860 0 {}
C {lab_pin.sym} 860 0 0 0 {name=l3 lab=VDD}
N 1240 0 1320 0 {}
C {lab_pin.sym} 1320 0 0 1 {name=l4 lab=VSS}
N 200 270 200 200 {}
N 200 200 120 200 {}
N 200 330 200 360 {}
N 120 360 200 360 {}
N 200 360 440 360 {}
N 440 330 440 360 {}
N 240 300 320 300 {}
N 320 300 400 300 {}
N 320 300 320 240 {}
N 200 300 120 300 {}
C {lab_pin.sym} 120 300 0 0 {name=l5 lab=VSS}
N 440 300 520 300 {}
C {lab_pin.sym} 520 300 0 1 {name=l6 lab=VSS}
N 440 270 440 200 {}
N 440 200 900 200 {}
N 900 200 900 270 {}
N 900 200 980 200 {}
N 860 300 840 300 {}
N 900 300 980 300 {}
C {lab_pin.sym} 980 300 0 1 {name=l7 lab=VSS}
N 900 330 900 360 {}
N 900 360 980 360 {}
