v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch  second-integrator folded-cascode OTA} -1740 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -380 0 1 {name=MPREF l=1u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPREF  5u/1u: 10 uA diode, 2 uA/um} -1580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MPTAIL l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPTAIL  4 fingers of MPREF: 8 uA tail} -700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 1 {name=MPINP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPINP  8u/0.5u: weak inversion, gm about 75 uS at 4 uA} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -260 0 0 {name=MPINN l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPINN  8u/0.5u: weak inversion, gm about 75 uS at 4 uA} -700 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNSINKP l=2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSINKP  7 units of MNBN: 8 uA with the Vds offset of the diode} -700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=MNSINKN l=2u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSINKN  7 units of MNBN: 8 uA with the Vds offset of the diode} 40 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -160 0 0 {name=MNCASP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCASP  4u/0.5u: 4 uA folded branch} -700 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 1 {name=MNCASN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCASN  4u/0.5u: 4 uA folded branch} 40 204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -60 0 1 {name=MNAUXP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNAUXP  1u/1u: booster, its Vgs holds the folding node above Vds,sat of the sink} -700 276 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 0 0 {name=MNAUXN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNAUXN  1u/1u: booster, its Vgs holds the folding node above Vds,sat of the sink} 40 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -380 0 1 {name=MPAUXP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPAUXP  0.5u/1u: 1 uA booster load} -700 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -380 0 0 {name=MPAUXN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPAUXN  0.5u/1u: 1 uA booster load} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -280 0 0 {name=MPCASP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCASP  8u/1u: weak inversion, high gm*ro} -700 204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 1 {name=MPCASN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCASN  8u/1u: weak inversion, high gm*ro} 40 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -380 0 0 {name=MPSRCP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSRCP  8u/2u at CMC: 4 uA, long for output resistance} -700 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 1 {name=MPSRCN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSRCN  8u/2u at CMC: 4 uA, long for output resistance} 40 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -380 0 0 {name=MPBN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBN  0.5u/1u: 1 uA into the sink diode} -1580 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 0 0 1 {name=MNBN l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBN  3u/2u: unit of the sinks, 1 uA} -1580 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 0 0 0 {name=MNBPC l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBPC  3u/2u: 1 uA bias leg} -1580 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -380 0 0 {name=MPBPC l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBPC  0.25u/2u: narrow diode puts SRC well below VDD, so MPSRC stays saturated} -1580 204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 0 0 0 {name=MNBCM l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBCM  3u/2u: 1 uA bias leg} -1580 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -380 0 0 {name=MPBCM l=2u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBCM  2.8u/2u at 1 uA: wider than MPSRC over 4 to cancel the Vds error of the sink mirror} -1580 240 0 0 0.2 0.2 {}
N 0 -440 0 -410 {lab=VDD}
N -380 -440 -380 -410 {lab=VDD}
N -660 -440 -660 -410 {lab=VDD}
N 380 -440 380 -410 {lab=VDD}
N 660 -440 660 -410 {lab=VDD}
N -1540 -440 -1540 -410 {lab=VDD}
N -1300 -440 -1300 -410 {lab=VDD}
N -1100 -440 -1100 -410 {lab=VDD}
N -900 -440 -900 -410 {lab=VDD}
N -380 30 -380 80 {lab=VSS}
N 380 30 380 80 {lab=VSS}
N -1300 30 -1300 80 {lab=VSS}
N -1100 30 -1100 80 {lab=VSS}
N -900 30 -900 80 {lab=VSS}
N -660 -30 -660 80 {lab=VSS}
N 660 -30 660 80 {lab=VSS}
N -1560 -380 -1540 -380 {lab=VDD}
N -1560 -440 -1560 -380 {lab=VDD}
N -1300 -380 -1280 -380 {lab=VDD}
N -1280 -440 -1280 -380 {lab=VDD}
N -1100 -380 -1080 -380 {lab=VDD}
N -1080 -440 -1080 -380 {lab=VDD}
N -900 -380 -880 -380 {lab=VDD}
N -880 -440 -880 -380 {lab=VDD}
N 0 -380 20 -380 {lab=VDD}
N 20 -440 20 -380 {lab=VDD}
N -1320 0 -1300 0 {lab=VSS}
N -1320 0 -1320 80 {lab=VSS}
N -1100 0 -1080 0 {lab=VSS}
N -1080 0 -1080 80 {lab=VSS}
N -900 0 -880 0 {lab=VSS}
N -880 0 -880 80 {lab=VSS}
N -380 -280 -360 -280 {lab=VDD}
N -380 -380 -360 -380 {lab=VDD}
N -360 -380 -360 -280 {lab=VDD}
N -360 -440 -360 -380 {lab=VDD}
N -680 -380 -660 -380 {lab=VDD}
N -680 -440 -680 -380 {lab=VDD}
N -680 -60 -660 -60 {lab=VSS}
N -680 -60 -680 80 {lab=VSS}
N -380 0 -360 0 {lab=VSS}
N -360 0 -360 80 {lab=VSS}
N -380 -160 -320 -160 {lab=VSS}
N 360 -280 380 -280 {lab=VDD}
N 360 -380 380 -380 {lab=VDD}
N 360 -380 360 -280 {lab=VDD}
N 360 -440 360 -380 {lab=VDD}
N 660 -380 680 -380 {lab=VDD}
N 680 -440 680 -380 {lab=VDD}
N 660 -60 680 -60 {lab=VSS}
N 680 -60 680 80 {lab=VSS}
N 360 0 380 0 {lab=VSS}
N 360 0 360 80 {lab=VSS}
N 320 -160 380 -160 {lab=VSS}
N 0 -350 0 -320 {lab=TAIL}
N -180 -320 -160 -320 {lab=TAIL}
N -160 -320 0 -320 {lab=TAIL}
N 0 -320 160 -320 {lab=TAIL}
N 160 -320 180 -320 {lab=TAIL}
N -60 -380 -40 -380 {lab=IBIAS}
N -180 -320 -180 -290 {lab=TAIL}
N -180 -260 -160 -260 {lab=TAIL}
N -160 -320 -160 -260 {lab=TAIL}
N -240 -260 -220 -260 {lab=INN}
N -380 -350 -380 -330 {lab=SRCP}
N -380 -330 -380 -310 {lab=SRCP}
N -380 -250 -380 -220 {lab=OUTP}
N -380 -220 -380 -190 {lab=OUTP}
N -380 -220 -340 -220 {lab=OUTP}
N -380 -130 -380 -100 {lab=FOLDP}
N -380 -100 -380 -60 {lab=FOLDP}
N -380 -60 -380 -30 {lab=FOLDP}
N -180 -230 -180 -100 {lab=FOLDP}
N -380 -100 -180 -100 {lab=FOLDP}
N -440 -380 -420 -380 {lab=CMC}
N -440 -280 -420 -280 {lab=VBPC}
N -440 0 -420 0 {lab=VBN}
N -660 -350 -660 -160 {lab=GCP}
N -660 -160 -660 -90 {lab=GCP}
N -660 -160 -420 -160 {lab=GCP}
N -500 -60 -380 -60 {lab=FOLDP}
N -620 -60 -500 -60 {lab=FOLDP}
N -620 -380 -600 -380 {lab=IBIAS}
N 180 -320 180 -290 {lab=TAIL}
N 160 -260 180 -260 {lab=TAIL}
N 160 -320 160 -260 {lab=TAIL}
N 220 -260 240 -260 {lab=INP}
N 380 -350 380 -330 {lab=SRCN}
N 380 -330 380 -310 {lab=SRCN}
N 380 -250 380 -220 {lab=OUTN}
N 380 -220 380 -190 {lab=OUTN}
N 340 -220 380 -220 {lab=OUTN}
N 380 -130 380 -100 {lab=FOLDN}
N 380 -100 380 -60 {lab=FOLDN}
N 380 -60 380 -30 {lab=FOLDN}
N 180 -230 180 -100 {lab=FOLDN}
N 180 -100 380 -100 {lab=FOLDN}
N 420 -380 440 -380 {lab=CMC}
N 420 -280 440 -280 {lab=VBPC}
N 420 0 440 0 {lab=VBN}
N 660 -350 660 -160 {lab=GCN}
N 660 -160 660 -90 {lab=GCN}
N 420 -160 660 -160 {lab=GCN}
N 380 -60 500 -60 {lab=FOLDN}
N 500 -60 620 -60 {lab=FOLDN}
N 600 -380 620 -380 {lab=IBIAS}
N -1540 -350 -1540 -320 {lab=IBIAS}
N -1540 -320 -1420 -320 {lab=IBIAS}
N -1420 -380 -1420 -320 {lab=IBIAS}
N -1500 -380 -1420 -380 {lab=IBIAS}
N -1420 -380 -1340 -380 {lab=IBIAS}
N -1540 -320 -1540 -280 {lab=IBIAS}
N -1300 -350 -1300 -80 {lab=VBN}
N -1300 -80 -1300 -30 {lab=VBN}
N -1300 -80 -1220 -80 {lab=VBN}
N -1220 -80 -1220 0 {lab=VBN}
N -1260 0 -1220 0 {lab=VBN}
N -1220 0 -1180 0 {lab=VBN}
N -1180 0 -1140 0 {lab=VBN}
N -960 0 -940 0 {lab=VBN}
N -1100 -350 -1100 -320 {lab=VBPC}
N -1100 -320 -1100 -200 {lab=VBPC}
N -1100 -200 -1100 -30 {lab=VBPC}
N -1160 -320 -1100 -320 {lab=VBPC}
N -1160 -380 -1160 -320 {lab=VBPC}
N -1160 -380 -1140 -380 {lab=VBPC}
N -1100 -200 -1060 -200 {lab=VBPC}
N -900 -350 -900 -320 {lab=VBCM}
N -900 -320 -900 -200 {lab=VBCM}
N -900 -200 -900 -30 {lab=VBCM}
N -960 -320 -900 -320 {lab=VBCM}
N -960 -380 -960 -320 {lab=VBCM}
N -960 -380 -940 -380 {lab=VBCM}
N -900 -200 -860 -200 {lab=VBCM}
N -1600 -440 -1560 -440 {lab=VDD}
N -1560 -440 -1540 -440 {lab=VDD}
N -1540 -440 -1300 -440 {lab=VDD}
N -1300 -440 -1280 -440 {lab=VDD}
N -1280 -440 -1100 -440 {lab=VDD}
N -1100 -440 -1080 -440 {lab=VDD}
N -1080 -440 -900 -440 {lab=VDD}
N -900 -440 -880 -440 {lab=VDD}
N -880 -440 -680 -440 {lab=VDD}
N -680 -440 -660 -440 {lab=VDD}
N -660 -440 -380 -440 {lab=VDD}
N -380 -440 -360 -440 {lab=VDD}
N -360 -440 0 -440 {lab=VDD}
N 0 -440 20 -440 {lab=VDD}
N 20 -440 360 -440 {lab=VDD}
N 360 -440 380 -440 {lab=VDD}
N 380 -440 660 -440 {lab=VDD}
N 660 -440 680 -440 {lab=VDD}
N -1360 80 -1320 80 {lab=VSS}
N -1320 80 -1300 80 {lab=VSS}
N -1300 80 -1100 80 {lab=VSS}
N -1100 80 -1080 80 {lab=VSS}
N -1080 80 -900 80 {lab=VSS}
N -900 80 -880 80 {lab=VSS}
N -880 80 -680 80 {lab=VSS}
N -680 80 -660 80 {lab=VSS}
N -660 80 -380 80 {lab=VSS}
N -380 80 -360 80 {lab=VSS}
N -360 80 360 80 {lab=VSS}
N 360 80 380 80 {lab=VSS}
N 380 80 660 80 {lab=VSS}
N 660 80 680 80 {lab=VSS}
C {lab_pin.sym} -320 -160 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 320 -160 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 0 -320 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -60 -380 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} -240 -260 0 0 {name=l5 lab=INN}
C {lab_wire.sym} -380 -330 0 0 {name=l6 lab=SRCP}
C {lab_pin.sym} -340 -220 0 1 {name=l7 lab=OUTP}
C {lab_wire.sym} -180 -100 0 0 {name=l8 lab=FOLDP}
C {lab_pin.sym} -440 -380 0 0 {name=l9 lab=CMC}
C {lab_pin.sym} -440 -280 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} -440 0 0 0 {name=l11 lab=VBN}
C {lab_wire.sym} -420 -160 0 0 {name=l12 lab=GCP}
C {lab_wire.sym} -500 -60 0 0 {name=l13 lab=FOLDP}
C {lab_pin.sym} -600 -380 0 1 {name=l14 lab=IBIAS}
C {lab_pin.sym} 240 -260 0 1 {name=l15 lab=INP}
C {lab_wire.sym} 380 -330 0 1 {name=l16 lab=SRCN}
C {lab_pin.sym} 340 -220 0 0 {name=l17 lab=OUTN}
C {lab_wire.sym} 180 -100 0 1 {name=l18 lab=FOLDN}
C {lab_pin.sym} 440 -380 0 1 {name=l19 lab=CMC}
C {lab_pin.sym} 440 -280 0 1 {name=l20 lab=VBPC}
C {lab_pin.sym} 440 0 0 1 {name=l21 lab=VBN}
C {lab_wire.sym} 420 -160 0 1 {name=l22 lab=GCN}
C {lab_wire.sym} 500 -60 0 1 {name=l23 lab=FOLDN}
C {lab_pin.sym} 600 -380 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} -1540 -280 0 0 {name=l25 lab=IBIAS}
C {lab_wire.sym} -1180 0 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} -960 0 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} -1060 -200 0 1 {name=l28 lab=VBPC}
C {lab_pin.sym} -860 -200 0 1 {name=l29 lab=VBCM}
C {lab_pin.sym} -1600 -440 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -1360 80 0 0 {name=l31 lab=VSS}
T {PMOS-input folded cascode. The NMOS cascodes are regulated by common-source boosters (MNAUX),
because an lv NMOS gives a gm*ro of only 20 to 30. The booster Vgs sets the folding node.
VBCM is the CMC level that carries the design branch current, and is the reference of the SC CMFB.
Named internal nets: TAIL FOLDP FOLDN GCP GCN SRCP SRCN VBN VBPC} -1740 -600 0 0 0.25 0.25 {}
C {ipin.sym} -1720 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -1720 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -1720 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1720 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1720 -320 0 0 {name=p5 lab=CMC}
C {opin.sym} -1720 -300 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -1720 -280 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -1720 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1720 -240 0 0 {name=p9 lab=VSS}
