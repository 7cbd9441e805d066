v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmfb1.sch  switched-capacitor CMFB of ota1} -1150 -470 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -140 -130 0 0 {name=CCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {CCP  600 fF: large against the gate load of MPSRCP and MPSRCN on CMC} -1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -420 -30 0 0 {name=CSP model=cap_cmim w=24.49u l=24.49u m=1 spiceprefix=X}
T {CSP  900 fF, 1.5 CC: the 10-cycle residual stays below 0.3 %} -1000 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -535 -200 0 0 {name=MNP1T l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNP1T  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -305 -200 0 1 {name=MPP1T l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPP1T  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -535 140 2 1 {name=MNP1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNP1B  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -305 140 2 0 {name=MPP1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPP1B  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -965 -200 0 0 {name=MNP2T l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNP2T  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -735 -200 0 1 {name=MPP2T l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPP2T  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -965 140 2 1 {name=MNP2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNP2B  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 444 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -735 140 2 0 {name=MPP2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPP2B  2u/0.5u: mid-rail, 900 fF settles well within a phase} -1000 462 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -130 0 1 {name=CCN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {CCN  600 fF: large against the gate load of MPSRCP and MPSRCN on CMC} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -30 0 1 {name=CSN model=cap_cmim w=24.49u l=24.49u m=1 spiceprefix=X}
T {CSN  900 fF, 1.5 CC: the 10-cycle residual stays below 0.3 %} 100 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 535 -200 0 1 {name=MNN1T l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNN1T  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 305 -200 0 0 {name=MPN1T l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPN1T  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 535 140 2 0 {name=MNN1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNN1B  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 305 140 2 1 {name=MPN1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPN1B  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 965 -200 0 1 {name=MNN2T l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNN2T  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 735 -200 0 0 {name=MPN2T l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPN2T  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 965 140 2 0 {name=MNN2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNN2B  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 444 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 735 140 2 1 {name=MPN2B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPN2B  2u/0.5u: mid-rail, 900 fF settles well within a phase} 100 462 0 0 0.2 0.2 {}
N -515 -260 -515 -230 {lab=OUTP}
N -515 -260 -420 -260 {lab=OUTP}
N -420 -260 -325 -260 {lab=OUTP}
N -325 -260 -325 -230 {lab=OUTP}
N -515 -170 -515 -140 {lab=#net1}
N -515 -140 -420 -140 {lab=#net1}
N -420 -140 -325 -140 {lab=#net1}
N -325 -170 -325 -140 {lab=#net1}
N -515 -200 -495 -200 {lab=VSS}
N -495 -245 -495 -200 {lab=VSS}
N -345 -200 -325 -200 {lab=VDD}
N -345 -245 -345 -200 {lab=VDD}
N -575 -200 -555 -200 {lab=PH1}
N -285 -200 -265 -200 {lab=PH1B}
N -515 80 -515 110 {lab=#net2}
N -515 80 -420 80 {lab=#net2}
N -420 80 -325 80 {lab=#net2}
N -325 80 -325 110 {lab=#net2}
N -515 170 -515 200 {lab=CMC}
N -515 200 -420 200 {lab=CMC}
N -420 200 -325 200 {lab=CMC}
N -325 170 -325 200 {lab=CMC}
N -515 140 -495 140 {lab=VSS}
N -495 140 -495 185 {lab=VSS}
N -345 140 -325 140 {lab=VDD}
N -345 140 -345 185 {lab=VDD}
N -575 140 -555 140 {lab=PH1}
N -285 140 -265 140 {lab=PH1B}
N -945 -260 -945 -230 {lab=VCMO}
N -945 -260 -850 -260 {lab=VCMO}
N -850 -260 -755 -260 {lab=VCMO}
N -755 -260 -755 -230 {lab=VCMO}
N -945 -170 -945 -140 {lab=#net1}
N -945 -140 -850 -140 {lab=#net1}
N -850 -140 -755 -140 {lab=#net1}
N -755 -170 -755 -140 {lab=#net1}
N -945 -200 -925 -200 {lab=VSS}
N -925 -245 -925 -200 {lab=VSS}
N -775 -200 -755 -200 {lab=VDD}
N -775 -245 -775 -200 {lab=VDD}
N -1005 -200 -985 -200 {lab=PH2}
N -715 -200 -695 -200 {lab=PH2B}
N -945 80 -945 110 {lab=#net2}
N -945 80 -850 80 {lab=#net2}
N -850 80 -755 80 {lab=#net2}
N -755 80 -755 110 {lab=#net2}
N -945 170 -945 200 {lab=VBCM}
N -945 200 -850 200 {lab=VBCM}
N -850 200 -755 200 {lab=VBCM}
N -755 170 -755 200 {lab=VBCM}
N -945 140 -925 140 {lab=VSS}
N -925 140 -925 185 {lab=VSS}
N -775 140 -755 140 {lab=VDD}
N -775 140 -775 185 {lab=VDD}
N -1005 140 -985 140 {lab=PH2}
N -715 140 -695 140 {lab=PH2B}
N -420 -300 -420 -260 {lab=OUTP}
N -420 -300 -280 -300 {lab=OUTP}
N -280 -300 -140 -300 {lab=OUTP}
N -140 -300 -140 -160 {lab=OUTP}
N -420 200 -420 240 {lab=CMC}
N -420 240 -140 240 {lab=CMC}
N -140 240 0 240 {lab=CMC}
N -140 -100 -140 240 {lab=CMC}
N -420 -140 -420 -100 {lab=#net1}
N -420 -100 -420 -60 {lab=#net1}
N -850 -100 -420 -100 {lab=#net1}
N -850 -140 -850 -100 {lab=#net1}
N -420 0 -420 40 {lab=#net2}
N -420 40 -420 80 {lab=#net2}
N -850 40 -420 40 {lab=#net2}
N -850 40 -850 80 {lab=#net2}
N -850 -300 -850 -260 {lab=VCMO}
N -850 200 -850 240 {lab=VBCM}
N 515 -260 515 -230 {lab=OUTN}
N 420 -260 515 -260 {lab=OUTN}
N 325 -260 420 -260 {lab=OUTN}
N 325 -260 325 -230 {lab=OUTN}
N 515 -170 515 -140 {lab=#net3}
N 420 -140 515 -140 {lab=#net3}
N 325 -140 420 -140 {lab=#net3}
N 325 -170 325 -140 {lab=#net3}
N 495 -200 515 -200 {lab=VSS}
N 495 -245 495 -200 {lab=VSS}
N 325 -200 345 -200 {lab=VDD}
N 345 -245 345 -200 {lab=VDD}
N 555 -200 575 -200 {lab=PH1}
N 265 -200 285 -200 {lab=PH1B}
N 515 80 515 110 {lab=#net4}
N 420 80 515 80 {lab=#net4}
N 325 80 420 80 {lab=#net4}
N 325 80 325 110 {lab=#net4}
N 515 170 515 200 {lab=CMC}
N 420 200 515 200 {lab=CMC}
N 325 200 420 200 {lab=CMC}
N 325 170 325 200 {lab=CMC}
N 495 140 515 140 {lab=VSS}
N 495 140 495 185 {lab=VSS}
N 325 140 345 140 {lab=VDD}
N 345 140 345 185 {lab=VDD}
N 555 140 575 140 {lab=PH1}
N 265 140 285 140 {lab=PH1B}
N 945 -260 945 -230 {lab=VCMO}
N 850 -260 945 -260 {lab=VCMO}
N 755 -260 850 -260 {lab=VCMO}
N 755 -260 755 -230 {lab=VCMO}
N 945 -170 945 -140 {lab=#net3}
N 850 -140 945 -140 {lab=#net3}
N 755 -140 850 -140 {lab=#net3}
N 755 -170 755 -140 {lab=#net3}
N 925 -200 945 -200 {lab=VSS}
N 925 -245 925 -200 {lab=VSS}
N 755 -200 775 -200 {lab=VDD}
N 775 -245 775 -200 {lab=VDD}
N 985 -200 1005 -200 {lab=PH2}
N 695 -200 715 -200 {lab=PH2B}
N 945 80 945 110 {lab=#net4}
N 850 80 945 80 {lab=#net4}
N 755 80 850 80 {lab=#net4}
N 755 80 755 110 {lab=#net4}
N 945 170 945 200 {lab=VBCM}
N 850 200 945 200 {lab=VBCM}
N 755 200 850 200 {lab=VBCM}
N 755 170 755 200 {lab=VBCM}
N 925 140 945 140 {lab=VSS}
N 925 140 925 185 {lab=VSS}
N 755 140 775 140 {lab=VDD}
N 775 140 775 185 {lab=VDD}
N 985 140 1005 140 {lab=PH2}
N 695 140 715 140 {lab=PH2B}
N 420 -300 420 -260 {lab=OUTN}
N 280 -300 420 -300 {lab=OUTN}
N 140 -300 280 -300 {lab=OUTN}
N 140 -300 140 -160 {lab=OUTN}
N 420 200 420 240 {lab=CMC}
N 140 240 420 240 {lab=CMC}
N 0 240 140 240 {lab=CMC}
N 140 -100 140 240 {lab=CMC}
N 420 -140 420 -100 {lab=#net3}
N 420 -100 420 -60 {lab=#net3}
N 420 -100 850 -100 {lab=#net3}
N 850 -140 850 -100 {lab=#net3}
N 420 0 420 40 {lab=#net4}
N 420 40 420 80 {lab=#net4}
N 420 40 850 40 {lab=#net4}
N 850 40 850 80 {lab=#net4}
N 850 -300 850 -260 {lab=VCMO}
N 850 200 850 240 {lab=VBCM}
C {lab_pin.sym} -495 -245 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -345 -245 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -575 -200 0 0 {name=l3 lab=PH1}
C {lab_pin.sym} -265 -200 0 1 {name=l4 lab=PH1B}
C {lab_pin.sym} -495 185 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -345 185 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -575 140 0 0 {name=l7 lab=PH1}
C {lab_pin.sym} -265 140 0 1 {name=l8 lab=PH1B}
C {lab_pin.sym} -925 -245 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -775 -245 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -1005 -200 0 0 {name=l11 lab=PH2}
C {lab_pin.sym} -695 -200 0 1 {name=l12 lab=PH2B}
C {lab_pin.sym} -925 185 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -775 185 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -1005 140 0 0 {name=l15 lab=PH2}
C {lab_pin.sym} -695 140 0 1 {name=l16 lab=PH2B}
C {lab_wire.sym} -280 -300 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} -850 -300 0 0 {name=l18 lab=VCMO}
C {lab_pin.sym} -850 240 0 0 {name=l19 lab=VBCM}
C {lab_pin.sym} 495 -245 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 345 -245 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 575 -200 0 1 {name=l22 lab=PH1}
C {lab_pin.sym} 265 -200 0 0 {name=l23 lab=PH1B}
C {lab_pin.sym} 495 185 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 345 185 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 575 140 0 1 {name=l26 lab=PH1}
C {lab_pin.sym} 265 140 0 0 {name=l27 lab=PH1B}
C {lab_pin.sym} 925 -245 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 775 -245 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1005 -200 0 1 {name=l30 lab=PH2}
C {lab_pin.sym} 695 -200 0 0 {name=l31 lab=PH2B}
C {lab_pin.sym} 925 185 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 775 185 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1005 140 0 1 {name=l34 lab=PH2}
C {lab_pin.sym} 695 140 0 0 {name=l35 lab=PH2B}
C {lab_wire.sym} 280 -300 0 1 {name=l36 lab=OUTN}
C {lab_pin.sym} 850 -300 0 1 {name=l37 lab=VCMO}
C {lab_pin.sym} 850 240 0 1 {name=l38 lab=VBCM}
C {lab_wire.sym} 0 240 0 0 {name=l39 lab=CMC}
T {CC holds the offset from the outputs to CMC. CS is charged to VCMO - VBCM in PH2 and joined
to CC in PH1, which pulls the output common mode to VCMO. Every switch is a 0.5 um gate pair
because the outputs, VCMO and CMC all sit mid-rail.
Named internal nets: none} -1150 -430 0 0 0.25 0.25 {}
C {ipin.sym} -1130 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -1130 -280 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -1130 -260 0 0 {name=p3 lab=CMC}
C {ipin.sym} -1130 -240 0 0 {name=p4 lab=VCMO}
C {ipin.sym} -1130 -220 0 0 {name=p5 lab=VBCM}
C {ipin.sym} -1130 -200 0 0 {name=p6 lab=PH1}
C {ipin.sym} -1130 -180 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -1130 -160 0 0 {name=p8 lab=PH2}
C {ipin.sym} -1130 -140 0 0 {name=p9 lab=PH2B}
C {iopin.sym} -1130 -120 0 0 {name=p10 lab=VDD}
C {iopin.sym} -1130 -100 0 0 {name=p11 lab=VSS}
