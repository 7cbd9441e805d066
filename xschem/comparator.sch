v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM latch with NAND set-reset hold} -740 -440 0 0 0.4 0.4 {}
T {Evaluates while CLK is high and resets every node to VDD while it is low. OM falls when INP > INN, which sets D.
Each output passes two inverters before the hold latch, because the latch state would otherwise
load OM and OP unequally and give the decision hysteresis. The input pair is 0.5 um long because the lv threshold falls with length, so it keeps overdrive at VDD/2 in the slow cold corner.
Named internal nets: none} -740 -400 0 0 0.25 0.25 {}
T {StrongARM core} -740 -250 0 0 0.3 0.3 {}
T {OP buffers and DB half of the hold latch} -700 390 0 0 0.3 0.3 {}
T {OM buffers and D half of the hold latch} -700 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 290 0 0 {name=MNT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 2u: 0.5 mV resolved in 1.2 ns at ss, -40 C} 90 284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 170 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, 0.5 um: low Vt at ss and small kickback} -245 164 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 170 0 1 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, matches MN1} 245 164 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 40 0 1 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, short for regeneration speed} -265 34 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 40 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, matches MN3} 265 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -120 0 1 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, 1u against the NMOS pull} -110 -190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -120 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, matches MP3} 110 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -120 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, minimum width for little CLK load} -310 -190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -120 0 1 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, matches MPR1} 310 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 80 0 0 {name=MPR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of XP, clears the last decision} -520 74 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 1 {name=MPR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of XN, clears the last decision} 520 74 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 1100 0 0 {name=MNBM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, minimum NMOS, light load on OM/OP} -540 1094 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 980 0 0 {name=MPBM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, 1u PMOS balances the 0.5u NMOS} -540 974 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 1100 0 0 {name=MNBM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, minimum NMOS, light load on OM/OP} -110 1094 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -230 980 0 0 {name=MPBM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, 1u PMOS balances the 0.5u NMOS} -110 974 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 650 0 0 {name=MNBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, minimum NMOS, light load on OM/OP} -540 644 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 530 0 0 {name=MPBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, 1u PMOS balances the 0.5u NMOS} -540 524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 650 0 0 {name=MNBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, minimum NMOS, light load on OM/OP} -110 644 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -230 530 0 0 {name=MPBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, 1u PMOS balances the 0.5u NMOS} -110 524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=MNSDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold NAND, series 1u drives the dac decode} 230 1146 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1220 0 1 {name=MNSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold NAND, series 1u drives the dac decode} 140 1214 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 980 0 0 {name=MPSDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold NAND, 1u pull-up into 10 fF of wire} 230 910 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 980 0 0 {name=MPSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold NAND, 1u pull-up into 10 fF of wire} 600 974 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 650 0 0 {name=MNSDBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold NAND, series 1u drives the dac decode} 230 696 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 770 0 1 {name=MNSDBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold NAND, series 1u drives the dac decode} 140 764 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 530 0 0 {name=MPSDBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold NAND, 1u pull-up into 10 fF of wire} 230 460 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 530 0 0 {name=MPSDBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold NAND, 1u pull-up into 10 fF of wire} 490 460 0 0 0.2 0.2 {}
N -300 -220 300 -220 {}
N -300 -220 -300 -150 {}
N -300 -150 -300 -120 {}
N -300 -90 -300 -70 {}
N -740 -70 -100 -70 {}
N -100 -220 -100 -150 {}
N -100 -150 -100 -120 {}
N -100 -90 -100 10 {}
N -60 -120 -40 -120 {}
N -60 40 -40 40 {}
N -40 -120 -40 40 {}
N -40 -30 100 -30 {}
N -100 -10 40 -10 {}
N -40 -50 -720 -50 {}
N -100 40 -210 40 {}
N -100 70 -100 140 {}
N -100 170 -50 170 {}
N -180 170 -140 170 {}
N -100 200 -100 230 {}
N -100 230 100 230 {}
N 100 230 100 200 {}
N 0 230 0 260 {}
N 0 290 0 320 {}
N 0 320 0 350 {}
N -120 290 -40 290 {}
N -620 50 -620 80 {}
N -620 50 -620 30 {}
N -620 110 -620 130 {}
N -620 130 -100 130 {}
N 300 -220 300 -150 {}
N 300 -150 300 -120 {}
N 300 -90 300 -70 {}
N 300 -70 100 -70 {}
N 100 -220 100 -150 {}
N 100 -150 100 -120 {}
N 100 -90 100 10 {}
N 60 -120 40 -120 {}
N 60 40 40 40 {}
N 40 -120 40 40 {}
N 100 40 210 40 {}
N 100 70 100 140 {}
N 100 170 50 170 {}
N 180 170 140 170 {}
N 620 50 620 80 {}
N 620 50 620 30 {}
N 620 110 620 130 {}
N 620 130 100 130 {}
N -720 -50 -720 650 {}
N -720 530 -680 530 {}
N -720 650 -680 650 {}
N -640 440 480 440 {}
N -640 440 -640 500 {}
N -640 500 -640 530 {}
N -640 560 -640 620 {}
N -640 650 -640 680 {}
N -640 680 -640 830 {}
N -640 830 240 830 {}
N -640 590 -290 590 {}
N -290 530 -290 650 {}
N -290 530 -250 530 {}
N -290 650 -250 650 {}
N -210 440 -210 500 {}
N -210 500 -210 530 {}
N -210 560 -210 620 {}
N -210 650 -210 680 {}
N -210 680 -210 830 {}
N -210 590 160 590 {}
N 160 530 160 650 {}
N 160 530 200 530 {}
N 160 650 200 650 {}
N 240 440 240 500 {}
N 240 500 240 530 {}
N 240 560 240 620 {}
N 240 590 480 590 {}
N 240 650 350 650 {}
N 240 680 240 740 {}
N 240 770 240 800 {}
N 240 800 240 830 {}
N 480 440 480 500 {}
N 480 500 480 530 {}
N 480 560 480 590 {}
N 420 530 440 530 {}
N 420 530 420 860 {}
N 420 770 280 770 {}
N 480 590 560 590 {}
N 560 590 640 590 {}
N 560 590 560 900 {}
N 560 900 400 900 {}
N -740 -70 -740 1100 {}
N -740 980 -680 980 {}
N -740 1100 -680 1100 {}
N -640 890 240 890 {}
N -640 890 -640 950 {}
N -640 950 -640 980 {}
N -640 1010 -640 1070 {}
N -640 1100 -640 1130 {}
N -640 1130 -640 1280 {}
N -640 1280 240 1280 {}
N -640 1040 -290 1040 {}
N -290 980 -290 1100 {}
N -290 980 -250 980 {}
N -290 1100 -250 1100 {}
N -210 890 -210 950 {}
N -210 950 -210 980 {}
N -210 1010 -210 1070 {}
N -210 1100 -210 1130 {}
N -210 1130 -210 1280 {}
N -210 1040 160 1040 {}
N 160 980 160 1100 {}
N 160 980 200 980 {}
N 160 1100 200 1100 {}
N 240 890 240 950 {}
N 240 950 240 980 {}
N 240 1010 240 1070 {}
N 240 1040 480 1040 {}
N 240 1100 350 1100 {}
N 240 1130 240 1190 {}
N 240 1220 240 1250 {}
N 240 1250 240 1280 {}
N 480 920 480 950 {}
N 480 950 480 980 {}
N 480 1010 480 1040 {}
N 400 980 440 980 {}
N 400 900 400 1220 {}
N 400 1220 280 1220 {}
N 480 1040 580 1040 {}
N 580 1040 640 1040 {}
N 580 1040 580 860 {}
N 580 860 420 860 {}
C {lab_pin.sym} -340 -120 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 340 -120 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} -660 80 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 660 80 0 1 {name=l4 lab=CLK}
C {lab_pin.sym} -620 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -210 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 210 40 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -50 170 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 50 170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 0 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -640 440 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -640 830 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -640 890 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 350 650 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 350 1100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 480 920 0 1 {name=l17 lab=VDD}
C {ipin.sym} -180 170 0 0 {name=p1 lab=INP}
C {ipin.sym} 180 170 0 1 {name=p2 lab=INN}
C {ipin.sym} -120 290 0 0 {name=p3 lab=CLK}
C {opin.sym} 640 1040 0 0 {name=p4 lab=D}
C {opin.sym} 640 590 0 0 {name=p5 lab=DB}
C {iopin.sym} -300 -220 0 1 {name=p6 lab=VDD}
C {iopin.sym} -640 1280 0 1 {name=p7 lab=VSS}
