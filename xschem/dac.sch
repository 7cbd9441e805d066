v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac.sch  one-bit reference switches decoded with PH2D} -1000 -440 0 0 0.4 0.4 {}
T {Each switch gate is PH2D (or PH2DB) passed by a transmission gate that D or DB selects, or else held off.
No decode node floats, so D can change during PH1, while every switch is off, without a glitch.
Named internal nets: HIGHNB HIGHPB LOWN LOWP} -1000 -400 0 0 0.25 0.25 {}
T {HIGHPB decode with transmission gate MNHPP, MPHPP and pull-up MPHPU} -1000 -130 0 0 0.25 0.25 {}
T {HIGHNB decode with transmission gate MNHNP, MPHNP and pull-up MPHNU} 1000 -130 0 1 0.25 0.25 {}
T {DACP and BOTP switches} -1000 220 0 0 0.25 0.25 {}
T {DACN and BOTN switches} 1000 220 0 1 0.25 0.25 {}
T {LOWP decode with transmission gate MNLPP, MPLPP and pull-down MNLPD} -1000 590 0 0 0.25 0.25 {}
T {LOWN decode with transmission gate MNLNP, MPLNP and pull-down MNLND} 1000 590 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 120 0 0 {name=MNHPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes PH2DB to the VREFP gates while D} -785 114 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 0 0 0 {name=MPHPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pairs MNHPP, full swing into 45 fF} -785 -6 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=MPHPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the VREFP switches off while DB} -390 -6 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 800 0 0 {name=MNLPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes PH2D to the VREFN gates while DB} -785 794 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 680 0 0 {name=MPLPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pairs MNLPP, full swing into 30 fF} -785 674 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 800 0 0 {name=MNLPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the VREFN switches off while D} -390 794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 1 {name=MNHNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes PH2DB to the VREFP gates while DB} 785 114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 1 {name=MPHNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pairs MNHNP, full swing into 45 fF} 785 -6 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 1 {name=MPHNU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the VREFP switches off while D} 390 -6 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 1 {name=MNLNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes PH2D to the VREFN gates while D} 785 794 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 680 0 1 {name=MPLNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pairs MNLNP, full swing into 30 fF} 785 674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 1 {name=MNLND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the VREFN switches off while DB} 390 794 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 320 0 1 {name=MPBP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 ohm at 0.95 V, ss, -40 C, 1.14 V (two PMOS switches wide)} -655 314 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 440 0 1 {name=MNBP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {125 ohm at 0.25 V, ss, -40 C, 1.14 V (two NMOS switches wide)} -655 434 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=MPBN l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {150 ohm at 0.95 V, ss, -40 C, 1.14 V (two PMOS switches wide)} 655 314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=MNBN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {125 ohm at 0.25 V, matches MNBP} 655 434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 320 0 1 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 kohm into 100 fF} -275 314 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 440 0 1 {name=MNDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 kohm into 100 fF} -275 434 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 320 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 kohm into 100 fF} 275 314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 440 0 0 {name=MNDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 kohm into 100 fF} 275 434 0 0 0.2 0.2 {}
N -700 -30 -700 -50 {}
N -700 0 -620 0 {}
N -700 30 -700 90 {}
N -700 60 -480 60 {}
N -700 120 -620 120 {}
N -700 150 -700 170 {}
N -480 -30 -480 -50 {}
N -480 -30 -480 0 {}
N -480 30 -480 150 {}
N -480 150 -480 240 {}
N -480 240 -60 240 {}
N -440 240 -440 320 {}
N -440 320 -480 320 {}
N -60 240 -60 320 {}
N -60 320 -100 320 {}
N -520 290 -520 270 {}
N -520 320 -600 320 {}
N -520 350 -520 380 {}
N -520 380 -520 410 {}
N -520 440 -600 440 {}
N -520 470 -520 490 {}
N -140 290 -140 270 {}
N -140 320 -220 320 {}
N -140 350 -140 380 {}
N -140 380 -140 410 {}
N -140 440 -220 440 {}
N -140 470 -140 490 {}
N -480 560 -60 560 {}
N -440 560 -440 440 {}
N -440 440 -480 440 {}
N -60 560 -60 440 {}
N -60 440 -100 440 {}
N -480 770 -480 650 {}
N -480 650 -480 560 {}
N -700 650 -700 630 {}
N -700 680 -620 680 {}
N -700 710 -700 770 {}
N -700 740 -480 740 {}
N -700 800 -620 800 {}
N -700 830 -700 850 {}
N -480 800 -480 830 {}
N -480 830 -480 850 {}
N 700 -30 700 -50 {}
N 700 0 620 0 {}
N 700 30 700 90 {}
N 700 60 480 60 {}
N 700 120 620 120 {}
N 700 150 700 170 {}
N 480 -30 480 -50 {}
N 480 -30 480 0 {}
N 480 30 480 150 {}
N 480 150 480 240 {}
N 480 240 60 240 {}
N 440 240 440 320 {}
N 440 320 480 320 {}
N 60 240 60 320 {}
N 60 320 100 320 {}
N 520 290 520 270 {}
N 520 320 600 320 {}
N 520 350 520 380 {}
N 520 380 520 410 {}
N 520 440 600 440 {}
N 520 470 520 490 {}
N 140 290 140 270 {}
N 140 320 220 320 {}
N 140 350 140 380 {}
N 140 380 140 410 {}
N 140 440 220 440 {}
N 140 470 140 490 {}
N 480 560 60 560 {}
N 440 560 440 440 {}
N 440 440 480 440 {}
N 60 560 60 440 {}
N 60 440 100 440 {}
N 480 770 480 650 {}
N 480 650 480 560 {}
N 700 650 700 630 {}
N 700 680 620 680 {}
N 700 710 700 770 {}
N 700 740 480 740 {}
N 700 800 620 800 {}
N 700 830 700 850 {}
N 480 800 480 830 {}
N 480 830 480 850 {}
C {lab_pin.sym} -700 -50 0 1 {name=l1 lab=PH2DB}
C {lab_pin.sym} -740 0 0 0 {name=l2 lab=DB}
C {lab_pin.sym} -620 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -740 120 0 0 {name=l4 lab=D}
C {lab_pin.sym} -620 120 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -700 170 0 1 {name=l6 lab=PH2DB}
C {lab_pin.sym} -480 -50 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -520 0 0 0 {name=l8 lab=D}
C {lab_pin.sym} -480 150 0 1 {name=l9 lab=HIGHPB}
C {lab_pin.sym} -520 270 0 0 {name=l10 lab=VREFP}
C {lab_pin.sym} -600 320 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -520 380 0 0 {name=l12 lab=BOTP}
C {lab_pin.sym} -600 440 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -520 490 0 0 {name=l14 lab=VREFN}
C {lab_pin.sym} -140 270 0 0 {name=l15 lab=VREFP}
C {lab_pin.sym} -220 320 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -140 380 0 0 {name=l17 lab=DACP}
C {lab_pin.sym} -220 440 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -140 490 0 0 {name=l19 lab=VREFN}
C {lab_pin.sym} -700 630 0 1 {name=l20 lab=PH2D}
C {lab_pin.sym} -740 680 0 0 {name=l21 lab=D}
C {lab_pin.sym} -620 680 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -740 800 0 0 {name=l23 lab=DB}
C {lab_pin.sym} -620 800 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -700 850 0 1 {name=l25 lab=PH2D}
C {lab_pin.sym} -480 650 0 1 {name=l26 lab=LOWP}
C {lab_pin.sym} -520 800 0 0 {name=l27 lab=D}
C {lab_pin.sym} -480 850 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 700 -50 0 0 {name=l29 lab=PH2DB}
C {lab_pin.sym} 740 0 0 1 {name=l30 lab=D}
C {lab_pin.sym} 620 0 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 740 120 0 1 {name=l32 lab=DB}
C {lab_pin.sym} 620 120 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 700 170 0 0 {name=l34 lab=PH2DB}
C {lab_pin.sym} 480 -50 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=DB}
C {lab_pin.sym} 480 150 0 0 {name=l37 lab=HIGHNB}
C {lab_pin.sym} 520 270 0 1 {name=l38 lab=VREFP}
C {lab_pin.sym} 600 320 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 520 380 0 1 {name=l40 lab=BOTN}
C {lab_pin.sym} 600 440 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 520 490 0 1 {name=l42 lab=VREFN}
C {lab_pin.sym} 140 270 0 1 {name=l43 lab=VREFP}
C {lab_pin.sym} 220 320 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 140 380 0 1 {name=l45 lab=DACN}
C {lab_pin.sym} 220 440 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 140 490 0 1 {name=l47 lab=VREFN}
C {lab_pin.sym} 700 630 0 0 {name=l48 lab=PH2D}
C {lab_pin.sym} 740 680 0 1 {name=l49 lab=DB}
C {lab_pin.sym} 620 680 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 740 800 0 1 {name=l51 lab=D}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 700 850 0 0 {name=l53 lab=PH2D}
C {lab_pin.sym} 480 650 0 0 {name=l54 lab=LOWN}
C {lab_pin.sym} 520 800 0 1 {name=l55 lab=DB}
C {lab_pin.sym} 480 850 0 0 {name=l56 lab=VSS}
C {ipin.sym} -960 -260 0 0 {name=p1 lab=D}
C {ipin.sym} -960 -240 0 0 {name=p2 lab=DB}
C {ipin.sym} -960 -220 0 0 {name=p3 lab=PH2D}
C {ipin.sym} -960 -200 0 0 {name=p4 lab=PH2DB}
C {iopin.sym} -840 -260 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -840 -240 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -720 -260 0 0 {name=p7 lab=BOTP}
C {iopin.sym} -720 -240 0 0 {name=p8 lab=BOTN}
C {iopin.sym} -720 -220 0 0 {name=p9 lab=DACP}
C {iopin.sym} -720 -200 0 0 {name=p10 lab=DACN}
C {iopin.sym} -600 -260 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p12 lab=VSS}
