v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch  second-integrator folded-cascode OTA} -1240 -640 0 0 0.4 0.4 {}
T {Core} -980 -510 0 0 0.3 0.3 {}
T {Bias} -980 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 300 0 1 {name=MPREF l=1u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5u/1u: 10 uA diode, 2 uA/um} -1060 295 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MPTAIL l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 fingers of MPREF:
8 uA tail} 120 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 1 {name=MPINP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/0.5u: weak
inversion, gm about
75 uS at 4 uA} 170 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -260 0 0 {name=MPINN l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/0.5u: weak
inversion, gm about
75 uS at 4 uA} -170 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MNSINKP l=2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {7 x MNBN: 8 uA with the
diode's Vds offset} -460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 1 {name=MNSINKN l=2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {7 x MNBN: 8 uA with the
diode's Vds offset} 460 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -160 0 0 {name=MNCASP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u/0.5u: 4 uA folded branch} -460 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 1 {name=MNCASN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u/0.5u: 4 uA folded branch} 460 -165 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 -60 0 1 {name=MNAUXP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/1u: booster, its Vgs holds the
folding node above sink Vds,sat} -980 -70 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MNAUXN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/1u: booster, its Vgs holds the
folding node above sink Vds,sat} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -380 0 1 {name=MPAUXP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/1u: 1 uA booster load} -980 -385 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -380 0 0 {name=MPAUXN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/1u: 1 uA booster load} 980 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -280 0 0 {name=MPCASP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/1u: weak inversion,
high gm*ro} -460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 1 {name=MPCASN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/1u: weak inversion,
high gm*ro} 460 -290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -380 0 0 {name=MPSRCP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/2u: 4 uA, long for
output resistance} -460 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 1 {name=MPSRCN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/2u: 4 uA, long for
output resistance} 460 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 300 0 0 {name=MPBN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5u/1u: 1 uA into
the sink diode} -580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 560 0 1 {name=MNBN l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u/2u: sink unit, 1 uA} -820 555 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 560 0 0 {name=MNBPC l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u/2u: 1 uA bias leg} -180 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 300 0 0 {name=MPBPC l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.25u/2u: narrow diode puts SRC
well below VDD, keeps MPSRC saturated} -180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 560 0 0 {name=MNBCM l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u/2u: 1 uA bias leg} 260 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 300 0 0 {name=MPBCM l=2u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.8u/2u at 1 uA: wider than MPSRC/4
to cancel the sink mirror Vds error} 260 290 0 0 0.2 0.2 {}
N -900 -440 -880 -440 {lab=VDD}
N -880 -440 -860 -440 {lab=VDD}
N -860 -440 -580 -440 {lab=VDD}
N -580 -440 -560 -440 {lab=VDD}
N -560 -440 0 -440 {lab=VDD}
N 0 -440 20 -440 {lab=VDD}
N 20 -440 560 -440 {lab=VDD}
N 560 -440 580 -440 {lab=VDD}
N 580 -440 860 -440 {lab=VDD}
N 860 -440 880 -440 {lab=VDD}
N -900 80 -880 80 {lab=VSS}
N -880 80 -860 80 {lab=VSS}
N -860 80 -580 80 {lab=VSS}
N -580 80 -560 80 {lab=VSS}
N -560 80 560 80 {lab=VSS}
N 560 80 580 80 {lab=VSS}
N 580 80 860 80 {lab=VSS}
N 860 80 880 80 {lab=VSS}
N -860 -440 -860 -410 {lab=VDD}
N -880 -380 -860 -380 {lab=VDD}
N -880 -440 -880 -380 {lab=VDD}
N -820 -380 -800 -380 {lab=IBIAS}
N -860 -350 -860 -160 {lab=GCP}
N -860 -160 -860 -90 {lab=GCP}
N -860 -160 -720 -160 {lab=GCP}
N -720 -160 -620 -160 {lab=GCP}
N -880 -60 -860 -60 {lab=VSS}
N -880 -60 -880 80 {lab=VSS}
N -860 -30 -860 80 {lab=VSS}
N -820 -60 -700 -60 {lab=FOLDP}
N -700 -60 -580 -60 {lab=FOLDP}
N -580 -440 -580 -410 {lab=VDD}
N -580 -380 -560 -380 {lab=VDD}
N -580 -280 -560 -280 {lab=VDD}
N -560 -380 -560 -280 {lab=VDD}
N -560 -440 -560 -380 {lab=VDD}
N -640 -380 -620 -380 {lab=CMC}
N -640 -280 -620 -280 {lab=VBPC}
N -580 -350 -580 -330 {lab=SRCP}
N -580 -330 -580 -310 {lab=SRCP}
N -580 -250 -580 -220 {lab=OUTP}
N -580 -220 -580 -190 {lab=OUTP}
N -580 -220 -540 -220 {lab=OUTP}
N -580 -160 -520 -160 {lab=VSS}
N -580 -130 -580 -100 {lab=FOLDP}
N -580 -100 -580 -60 {lab=FOLDP}
N -580 -60 -580 -30 {lab=FOLDP}
N -580 -100 -180 -100 {lab=FOLDP}
N -180 -230 -180 -100 {lab=FOLDP}
N -640 0 -620 0 {lab=VBN}
N -580 30 -580 80 {lab=VSS}
N -580 0 -560 0 {lab=VSS}
N -560 0 -560 80 {lab=VSS}
N -240 -260 -220 -260 {lab=INN}
N -180 -320 -180 -290 {lab=TAIL}
N -180 -260 -160 -260 {lab=TAIL}
N -160 -320 -160 -260 {lab=TAIL}
N -180 -320 -160 -320 {lab=TAIL}
N -160 -320 0 -320 {lab=TAIL}
N 0 -320 160 -320 {lab=TAIL}
N 160 -320 180 -320 {lab=TAIL}
N 0 -350 0 -320 {lab=TAIL}
N 0 -440 0 -410 {lab=VDD}
N 0 -380 20 -380 {lab=VDD}
N 20 -440 20 -380 {lab=VDD}
N -60 -380 -40 -380 {lab=IBIAS}
N 220 -260 240 -260 {lab=INP}
N 180 -320 180 -290 {lab=TAIL}
N 160 -260 180 -260 {lab=TAIL}
N 160 -320 160 -260 {lab=TAIL}
N 180 -230 180 -100 {lab=FOLDN}
N 180 -100 580 -100 {lab=FOLDN}
N 580 -440 580 -410 {lab=VDD}
N 560 -380 580 -380 {lab=VDD}
N 560 -280 580 -280 {lab=VDD}
N 560 -380 560 -280 {lab=VDD}
N 560 -440 560 -380 {lab=VDD}
N 620 -380 640 -380 {lab=CMC}
N 620 -280 640 -280 {lab=VBPC}
N 580 -350 580 -330 {lab=SRCN}
N 580 -330 580 -310 {lab=SRCN}
N 580 -250 580 -220 {lab=OUTN}
N 580 -220 580 -190 {lab=OUTN}
N 540 -220 580 -220 {lab=OUTN}
N 520 -160 580 -160 {lab=VSS}
N 580 -130 580 -100 {lab=FOLDN}
N 580 -100 580 -60 {lab=FOLDN}
N 580 -60 580 -30 {lab=FOLDN}
N 620 0 640 0 {lab=VBN}
N 580 30 580 80 {lab=VSS}
N 560 0 580 0 {lab=VSS}
N 560 0 560 80 {lab=VSS}
N 860 -440 860 -410 {lab=VDD}
N 860 -380 880 -380 {lab=VDD}
N 880 -440 880 -380 {lab=VDD}
N 800 -380 820 -380 {lab=IBIAS}
N 860 -350 860 -160 {lab=GCN}
N 860 -160 860 -90 {lab=GCN}
N 720 -160 860 -160 {lab=GCN}
N 620 -160 720 -160 {lab=GCN}
N 860 -60 880 -60 {lab=VSS}
N 880 -60 880 80 {lab=VSS}
N 860 -30 860 80 {lab=VSS}
N 700 -60 820 -60 {lab=FOLDN}
N 580 -60 700 -60 {lab=FOLDN}
N -980 240 -960 240 {lab=VDD}
N -960 240 -940 240 {lab=VDD}
N -940 240 -700 240 {lab=VDD}
N -700 240 -680 240 {lab=VDD}
N -680 240 -300 240 {lab=VDD}
N -300 240 -280 240 {lab=VDD}
N -280 240 140 240 {lab=VDD}
N 140 240 160 240 {lab=VDD}
N -760 640 -720 640 {lab=VSS}
N -720 640 -700 640 {lab=VSS}
N -700 640 -300 640 {lab=VSS}
N -300 640 -280 640 {lab=VSS}
N -280 640 140 640 {lab=VSS}
N 140 640 160 640 {lab=VSS}
N -940 240 -940 270 {lab=VDD}
N -960 300 -940 300 {lab=VDD}
N -960 240 -960 300 {lab=VDD}
N -940 330 -940 360 {lab=IBIAS}
N -940 360 -820 360 {lab=IBIAS}
N -820 300 -820 360 {lab=IBIAS}
N -900 300 -820 300 {lab=IBIAS}
N -820 300 -740 300 {lab=IBIAS}
N -940 360 -940 400 {lab=IBIAS}
N -700 240 -700 270 {lab=VDD}
N -700 300 -680 300 {lab=VDD}
N -680 240 -680 300 {lab=VDD}
N -700 330 -700 480 {lab=VBN}
N -700 480 -700 530 {lab=VBN}
N -700 480 -620 480 {lab=VBN}
N -620 480 -620 560 {lab=VBN}
N -660 560 -620 560 {lab=VBN}
N -620 560 -500 560 {lab=VBN}
N -500 560 -340 560 {lab=VBN}
N -700 590 -700 640 {lab=VSS}
N -720 560 -700 560 {lab=VSS}
N -720 560 -720 640 {lab=VSS}
N -300 240 -300 270 {lab=VDD}
N -300 300 -280 300 {lab=VDD}
N -280 240 -280 300 {lab=VDD}
N -300 330 -300 360 {lab=VBPC}
N -300 360 -300 430 {lab=VBPC}
N -300 430 -300 530 {lab=VBPC}
N -360 360 -300 360 {lab=VBPC}
N -360 300 -360 360 {lab=VBPC}
N -360 300 -340 300 {lab=VBPC}
N -300 430 -260 430 {lab=VBPC}
N -300 590 -300 640 {lab=VSS}
N -300 560 -280 560 {lab=VSS}
N -280 560 -280 640 {lab=VSS}
N 140 240 140 270 {lab=VDD}
N 140 300 160 300 {lab=VDD}
N 160 240 160 300 {lab=VDD}
N 140 330 140 360 {lab=VBCM}
N 140 360 140 430 {lab=VBCM}
N 140 430 140 530 {lab=VBCM}
N 80 360 140 360 {lab=VBCM}
N 80 300 80 360 {lab=VBCM}
N 80 300 100 300 {lab=VBCM}
N 140 430 180 430 {lab=VBCM}
N 80 560 100 560 {lab=VBN}
N 140 590 140 640 {lab=VSS}
N 140 560 160 560 {lab=VSS}
N 160 560 160 640 {lab=VSS}
C {lab_pin.sym} -520 -160 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 520 -160 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 0 -320 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -60 -380 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} -240 -260 0 0 {name=l5 lab=INN}
C {lab_wire.sym} -580 -330 0 0 {name=l6 lab=SRCP}
C {lab_pin.sym} -540 -220 0 1 {name=l7 lab=OUTP}
C {lab_wire.sym} -180 -100 0 0 {name=l8 lab=FOLDP}
C {lab_pin.sym} -640 -380 0 0 {name=l9 lab=CMC}
C {lab_pin.sym} -640 -280 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} -640 0 0 0 {name=l11 lab=VBN}
C {lab_wire.sym} -720 -160 0 0 {name=l12 lab=GCP}
C {lab_wire.sym} -700 -60 0 0 {name=l13 lab=FOLDP}
C {lab_pin.sym} -800 -380 0 1 {name=l14 lab=IBIAS}
C {lab_pin.sym} 240 -260 0 1 {name=l15 lab=INP}
C {lab_wire.sym} 580 -330 0 1 {name=l16 lab=SRCN}
C {lab_pin.sym} 540 -220 0 0 {name=l17 lab=OUTN}
C {lab_wire.sym} 180 -100 0 1 {name=l18 lab=FOLDN}
C {lab_pin.sym} 640 -380 0 1 {name=l19 lab=CMC}
C {lab_pin.sym} 640 -280 0 1 {name=l20 lab=VBPC}
C {lab_pin.sym} 640 0 0 1 {name=l21 lab=VBN}
C {lab_wire.sym} 720 -160 0 1 {name=l22 lab=GCN}
C {lab_wire.sym} 700 -60 0 1 {name=l23 lab=FOLDN}
C {lab_pin.sym} 800 -380 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} -940 400 0 0 {name=l25 lab=IBIAS}
C {lab_wire.sym} -500 560 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 80 560 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} -260 430 0 1 {name=l28 lab=VBPC}
C {lab_pin.sym} 180 430 0 1 {name=l29 lab=VBCM}
C {lab_pin.sym} -900 -440 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -900 80 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -980 240 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -760 640 0 0 {name=l33 lab=VSS}
T {PMOS-input folded cascode. The NMOS cascodes are regulated by common-source boosters (MNAUX),
because an lv NMOS gives a gm*ro of only 20 to 30. The booster Vgs sets the folding node.
VBCM is the CMC level that carries the design branch current, and is the reference of the SC CMFB.
Named internal nets: TAIL FOLDP FOLDN GCP GCN SRCP SRCN VBN VBPC} -1240 -600 0 0 0.25 0.25 {}
C {ipin.sym} -1160 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -1160 -280 0 0 {name=p2 lab=INN}
C {opin.sym} -1160 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1160 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1160 -220 0 0 {name=p5 lab=CMC}
C {opin.sym} -1160 -200 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -1160 -180 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -1160 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1160 -140 0 0 {name=p9 lab=VSS}
