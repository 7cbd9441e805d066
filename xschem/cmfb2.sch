v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmfb2.sch  switched-capacitor CMFB of ota2} -1320 -470 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -220 -100 0 0 {name=CCP model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
T {25 fF: small against Cf2} -205 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -760 -30 0 0 {name=CSP model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
T {25 fF = CC: error halves
every cycle} -745 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -200 0 0 {name=MNP1T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -430 -200 0 1 {name=MPP1T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} -640 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 140 2 1 {name=MNP1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -430 140 2 0 {name=MPP1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} -640 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1090 -200 0 0 {name=MNP2T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -200 0 1 {name=MPP2T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} -1070 -298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1090 140 2 1 {name=MNP2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 140 2 0 {name=MPP2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} -1070 222 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -100 0 1 {name=CCN model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
T {25 fF: small against Cf2} 205 -45 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -30 0 1 {name=CSN model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
T {25 fF = CC: error halves
every cycle} 745 35 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -200 0 1 {name=MNN1T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -200 0 0 {name=MPN1T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} 640 -298 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 140 2 0 {name=MNN1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 140 2 1 {name=MPN1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} 640 222 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 -200 0 1 {name=MNN2T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -200 0 0 {name=MPN2T l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} 1070 -298 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 140 2 0 {name=MNN2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 140 2 1 {name=MPN2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/0.5u: smallest
charge injection} 1070 222 0 1 0.2 0.2 {}
N -640 -260 -640 -230 {lab=OUTP}
N -640 -260 -450 -260 {lab=OUTP}
N -450 -260 -450 -230 {lab=OUTP}
N -640 -170 -640 -140 {lab=#net1}
N -640 -140 -450 -140 {lab=#net1}
N -450 -170 -450 -140 {lab=#net1}
N -640 -200 -620 -200 {lab=VSS}
N -620 -245 -620 -200 {lab=VSS}
N -470 -200 -450 -200 {lab=VDD}
N -470 -245 -470 -200 {lab=VDD}
N -700 -200 -680 -200 {lab=PH1}
N -410 -200 -390 -200 {lab=PH1B}
N -640 80 -640 110 {lab=#net2}
N -640 80 -450 80 {lab=#net2}
N -450 80 -450 110 {lab=#net2}
N -640 170 -640 200 {lab=CMC}
N -640 200 -450 200 {lab=CMC}
N -450 170 -450 200 {lab=CMC}
N -640 140 -620 140 {lab=VSS}
N -620 140 -620 185 {lab=VSS}
N -470 140 -450 140 {lab=VDD}
N -470 140 -470 185 {lab=VDD}
N -700 140 -680 140 {lab=PH1}
N -410 140 -390 140 {lab=PH1B}
N -1070 -260 -1070 -230 {lab=VCMO}
N -1070 -260 -880 -260 {lab=VCMO}
N -880 -260 -880 -230 {lab=VCMO}
N -1070 -170 -1070 -140 {lab=#net1}
N -1070 -140 -880 -140 {lab=#net1}
N -880 -170 -880 -140 {lab=#net1}
N -1070 -200 -1050 -200 {lab=VSS}
N -1050 -245 -1050 -200 {lab=VSS}
N -900 -200 -880 -200 {lab=VDD}
N -900 -245 -900 -200 {lab=VDD}
N -1130 -200 -1110 -200 {lab=PH2}
N -840 -200 -820 -200 {lab=PH2B}
N -1070 80 -1070 110 {lab=#net2}
N -1070 80 -880 80 {lab=#net2}
N -880 80 -880 110 {lab=#net2}
N -1070 170 -1070 200 {lab=VBCM}
N -1070 200 -880 200 {lab=VBCM}
N -880 170 -880 200 {lab=VBCM}
N -1070 140 -1050 140 {lab=VSS}
N -1050 140 -1050 185 {lab=VSS}
N -900 140 -880 140 {lab=VDD}
N -900 140 -900 185 {lab=VDD}
N -1130 140 -1110 140 {lab=PH2}
N -840 140 -820 140 {lab=PH2B}
N -880 -260 -880 -320 {lab=VCMO}
N -880 200 -880 260 {lab=VBCM}
N -880 -140 -760 -140 {lab=#net1}
N -760 -140 -640 -140 {lab=#net1}
N -760 -140 -760 -60 {lab=#net1}
N -880 80 -760 80 {lab=#net2}
N -760 80 -640 80 {lab=#net2}
N -760 0 -760 80 {lab=#net2}
N -450 -320 -450 -260 {lab=OUTP}
N -450 -320 -340 -320 {lab=OUTP}
N -340 -320 -220 -320 {lab=OUTP}
N -220 -320 -220 -130 {lab=OUTP}
N -450 200 -450 260 {lab=CMC}
N -450 260 -220 260 {lab=CMC}
N -220 260 0 260 {lab=CMC}
N -220 -70 -220 260 {lab=CMC}
N 640 -260 640 -230 {lab=OUTN}
N 450 -260 640 -260 {lab=OUTN}
N 450 -260 450 -230 {lab=OUTN}
N 640 -170 640 -140 {lab=#net3}
N 450 -140 640 -140 {lab=#net3}
N 450 -170 450 -140 {lab=#net3}
N 620 -200 640 -200 {lab=VSS}
N 620 -245 620 -200 {lab=VSS}
N 450 -200 470 -200 {lab=VDD}
N 470 -245 470 -200 {lab=VDD}
N 680 -200 700 -200 {lab=PH1}
N 390 -200 410 -200 {lab=PH1B}
N 640 80 640 110 {lab=#net4}
N 450 80 640 80 {lab=#net4}
N 450 80 450 110 {lab=#net4}
N 640 170 640 200 {lab=CMC}
N 450 200 640 200 {lab=CMC}
N 450 170 450 200 {lab=CMC}
N 620 140 640 140 {lab=VSS}
N 620 140 620 185 {lab=VSS}
N 450 140 470 140 {lab=VDD}
N 470 140 470 185 {lab=VDD}
N 680 140 700 140 {lab=PH1}
N 390 140 410 140 {lab=PH1B}
N 1070 -260 1070 -230 {lab=VCMO}
N 880 -260 1070 -260 {lab=VCMO}
N 880 -260 880 -230 {lab=VCMO}
N 1070 -170 1070 -140 {lab=#net3}
N 880 -140 1070 -140 {lab=#net3}
N 880 -170 880 -140 {lab=#net3}
N 1050 -200 1070 -200 {lab=VSS}
N 1050 -245 1050 -200 {lab=VSS}
N 880 -200 900 -200 {lab=VDD}
N 900 -245 900 -200 {lab=VDD}
N 1110 -200 1130 -200 {lab=PH2}
N 820 -200 840 -200 {lab=PH2B}
N 1070 80 1070 110 {lab=#net4}
N 880 80 1070 80 {lab=#net4}
N 880 80 880 110 {lab=#net4}
N 1070 170 1070 200 {lab=VBCM}
N 880 200 1070 200 {lab=VBCM}
N 880 170 880 200 {lab=VBCM}
N 1050 140 1070 140 {lab=VSS}
N 1050 140 1050 185 {lab=VSS}
N 880 140 900 140 {lab=VDD}
N 900 140 900 185 {lab=VDD}
N 1110 140 1130 140 {lab=PH2}
N 820 140 840 140 {lab=PH2B}
N 880 -320 880 -260 {lab=VCMO}
N 880 200 880 260 {lab=VBCM}
N 760 -140 880 -140 {lab=#net3}
N 640 -140 760 -140 {lab=#net3}
N 760 -140 760 -60 {lab=#net3}
N 760 80 880 80 {lab=#net4}
N 640 80 760 80 {lab=#net4}
N 760 0 760 80 {lab=#net4}
N 450 -320 450 -260 {lab=OUTN}
N 340 -320 450 -320 {lab=OUTN}
N 220 -320 340 -320 {lab=OUTN}
N 220 -320 220 -130 {lab=OUTN}
N 450 200 450 260 {lab=CMC}
N 220 260 450 260 {lab=CMC}
N 0 260 220 260 {lab=CMC}
N 220 -70 220 260 {lab=CMC}
C {lab_pin.sym} -620 -245 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -470 -245 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -700 -200 0 0 {name=l3 lab=PH1}
C {lab_pin.sym} -390 -200 0 1 {name=l4 lab=PH1B}
C {lab_pin.sym} -620 185 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -470 185 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -700 140 0 0 {name=l7 lab=PH1}
C {lab_pin.sym} -390 140 0 1 {name=l8 lab=PH1B}
C {lab_pin.sym} -1050 -245 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -900 -245 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -1130 -200 0 0 {name=l11 lab=PH2}
C {lab_pin.sym} -820 -200 0 1 {name=l12 lab=PH2B}
C {lab_pin.sym} -1050 185 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -900 185 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -1130 140 0 0 {name=l15 lab=PH2}
C {lab_pin.sym} -820 140 0 1 {name=l16 lab=PH2B}
C {lab_wire.sym} -340 -320 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} -880 -320 0 1 {name=l18 lab=VCMO}
C {lab_pin.sym} -880 260 0 1 {name=l19 lab=VBCM}
C {lab_pin.sym} 620 -245 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 470 -245 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 700 -200 0 1 {name=l22 lab=PH1}
C {lab_pin.sym} 390 -200 0 0 {name=l23 lab=PH1B}
C {lab_pin.sym} 620 185 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 470 185 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 700 140 0 1 {name=l26 lab=PH1}
C {lab_pin.sym} 390 140 0 0 {name=l27 lab=PH1B}
C {lab_pin.sym} 1050 -245 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 900 -245 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1130 -200 0 1 {name=l30 lab=PH2}
C {lab_pin.sym} 820 -200 0 0 {name=l31 lab=PH2B}
C {lab_pin.sym} 1050 185 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 900 185 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1130 140 0 1 {name=l34 lab=PH2}
C {lab_pin.sym} 820 140 0 0 {name=l35 lab=PH2B}
C {lab_wire.sym} 340 -320 0 1 {name=l36 lab=OUTN}
C {lab_pin.sym} 880 -320 0 0 {name=l37 lab=VCMO}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=VBCM}
C {lab_wire.sym} 0 260 0 0 {name=l39 lab=CMC}
T {CC holds the offset from the outputs to CMC. CS is charged to VCMO - VBCM in PH2 and joined
to CC in PH1, which pulls the output common mode to VCMO. Every switch is a 0.5 um gate pair
because the outputs, VCMO and CMC all sit mid-rail.
Named internal nets: none} -1320 -430 0 0 0.25 0.25 {}
C {ipin.sym} -1260 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -1260 -280 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -1260 -260 0 0 {name=p3 lab=CMC}
C {ipin.sym} -1260 -240 0 0 {name=p4 lab=VCMO}
C {ipin.sym} -1260 -220 0 0 {name=p5 lab=VBCM}
C {ipin.sym} -1260 -200 0 0 {name=p6 lab=PH1}
C {ipin.sym} -1260 -180 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -1260 -160 0 0 {name=p8 lab=PH2}
C {ipin.sym} -1260 -140 0 0 {name=p9 lab=PH2B}
C {iopin.sym} -1260 -120 0 0 {name=p10 lab=VDD}
C {iopin.sym} -1260 -100 0 0 {name=p11 lab=VSS}
