v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch  first-integrator folded-cascode OTA} -200 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPREF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {4u/1u: 10 uA diode, 2.5 uA/um sets the mirror density} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPTAIL l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {11 units of MPREF: 110 uA tail, 55 uA slew per side} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPINP l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=FOLDN}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=TAIL}
T {200u/1u: 200 um2 a side keeps its flicker noise near 5 uV in band} 1040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPINN l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=FOLDP}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=TAIL}
T {200u/1u: 200 um2 a side keeps its flicker noise near 5 uV in band} 1440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNSINKP l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=FOLDP}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=VSS}
T {20 units of MNBN: 110 uA with the Vds offset of the diode, 55 uA folded branch} 1840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNSINKN l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=FOLDN}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 2220 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=VSS}
T {20 units of MNBN: 110 uA with the Vds offset of the diode, 55 uA folded branch} 2240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MNCASP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=GCP}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=FOLDP}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=VSS}
T {20u/0.5u: fast folding node, gm about 1 mS} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNCASN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=GCN}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=FOLDN}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=VSS}
T {20u/0.5u: fast folding node, gm about 1 mS} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MNAUXP l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l33 lab=GCP}
C {lab_pin.sym} 980 260 0 0 {name=l34 lab=LSP}
C {lab_pin.sym} 1020 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 260 0 1 {name=l36 lab=VSS}
T {0.7u/4.2u: booster in strong inversion, its Vgs less the shifter's Vsg sets the folding node; long for 1/f} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MNAUXN l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l37 lab=GCN}
C {lab_pin.sym} 1380 260 0 0 {name=l38 lab=LSN}
C {lab_pin.sym} 1420 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 260 0 1 {name=l40 lab=VSS}
T {0.7u/4.2u: booster in strong inversion, its Vgs less the shifter's Vsg sets the folding node; long for 1/f} 1440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPAUXP l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1780 260 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 1820 290 0 1 {name=l43 lab=GCP}
C {lab_pin.sym} 1820 260 0 1 {name=l44 lab=VDD}
T {4.2u/4u: 2.5 uA load of the booster, large for its 1/f at the cascode gate} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 260 0 0 {name=MPAUXN l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2180 260 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 2220 290 0 1 {name=l47 lab=GCN}
C {lab_pin.sym} 2220 260 0 1 {name=l48 lab=VDD}
T {4.2u/4u: 2.5 uA load of the booster, large for its 1/f at the cascode gate} 2240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPCASP l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l49 lab=SRCP}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 220 550 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 220 520 0 1 {name=l52 lab=VDD}
T {160u/1u: weak inversion, Vsd,sat low enough for the full output swing} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPCASN l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l53 lab=SRCN}
C {lab_pin.sym} 580 520 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 620 550 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 620 520 0 1 {name=l56 lab=VDD}
T {160u/1u: weak inversion, Vsd,sat low enough for the full output swing} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=MPSRCP l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 520 0 0 {name=l58 lab=CMC}
C {lab_pin.sym} 1020 550 0 1 {name=l59 lab=SRCP}
C {lab_pin.sym} 1020 520 0 1 {name=l60 lab=VDD}
T {64u/2u at CMC: 55 uA near weak inversion, long for output resistance} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MPSRCN l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1380 520 0 0 {name=l62 lab=CMC}
C {lab_pin.sym} 1420 550 0 1 {name=l63 lab=SRCN}
C {lab_pin.sym} 1420 520 0 1 {name=l64 lab=VDD}
T {64u/2u at CMC: 55 uA near weak inversion, long for output resistance} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPBN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 520 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 1820 550 0 1 {name=l67 lab=VBN}
C {lab_pin.sym} 1820 520 0 1 {name=l68 lab=VDD}
T {2u/1u: 5 uA into the sink diode} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 520 0 0 {name=MNBN l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 490 0 1 {name=l69 lab=VBN}
C {lab_pin.sym} 2180 520 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 2220 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 520 0 1 {name=l72 lab=VSS}
T {6u/2u: unit of the sinks, 5 uA} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MNBPC l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l73 lab=VBPC}
C {lab_pin.sym} 180 780 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 220 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 780 0 1 {name=l76 lab=VSS}
T {6u/2u: 5 uA bias leg from VBN} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPBPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 580 780 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 620 810 0 1 {name=l79 lab=VBPC}
C {lab_pin.sym} 620 780 0 1 {name=l80 lab=VDD}
T {2u/2u: Vsg puts SRC about 0.25 V below VDD, so MPSRC stays saturated} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=MNBCM l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l81 lab=VBCM}
C {lab_pin.sym} 980 780 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1020 810 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 780 0 1 {name=l84 lab=VSS}
T {6u/2u: 5 uA bias leg from VBN} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MPBCM l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1380 780 0 0 {name=l86 lab=VBCM}
C {lab_pin.sym} 1420 810 0 1 {name=l87 lab=VBCM}
C {lab_pin.sym} 1420 780 0 1 {name=l88 lab=VDD}
T {8u/2u at 5 uA: wider than MPSRC over 11 to cancel the Vds error of the sink mirror} 1440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPLSP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l89 lab=LSP}
C {lab_pin.sym} 1780 780 0 0 {name=l90 lab=FOLDP}
C {lab_pin.sym} 1820 810 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 780 0 1 {name=l92 lab=LSP}
T {20u/0.5u: level shifter in weak inversion, well on its source} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPLSN l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 750 0 1 {name=l93 lab=LSN}
C {lab_pin.sym} 2180 780 0 0 {name=l94 lab=FOLDN}
C {lab_pin.sym} 2220 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 780 0 1 {name=l96 lab=LSN}
T {20u/0.5u: level shifter in weak inversion, well on its source} 2240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MPLBP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 1040 0 0 {name=l98 lab=IBIAS}
C {lab_pin.sym} 220 1070 0 1 {name=l99 lab=LSP}
C {lab_pin.sym} 220 1040 0 1 {name=l100 lab=VDD}
T {2u/2u: 2.5 uA into the level shifter, large for 1/f} 240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MPLBN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 580 1040 0 0 {name=l102 lab=IBIAS}
C {lab_pin.sym} 620 1070 0 1 {name=l103 lab=LSN}
C {lab_pin.sym} 620 1040 0 1 {name=l104 lab=VDD}
T {2u/2u: 2.5 uA into the level shifter, large for 1/f} 640 960 0 0 0.2 0.2 {}
T {PMOS-input folded cascode. The NMOS cascodes are regulated by common-source boosters (MNAUX),
because an lv NMOS gives a gm*ro of only 20 to 30. A PMOS follower on its own well shifts the folding node
up into each booster gate, so the folding node sits near 0.2 V at every corner.
VBCM is the CMC level that carries the design branch current, and is the reference of the SC CMFB.} -200 -420 0 0 0.25 0.25 {}
C {ipin.sym} -180 -350 0 0 {name=p1 lab=INP}
C {ipin.sym} -180 -330 0 0 {name=p2 lab=INN}
C {opin.sym} -180 -310 0 0 {name=p3 lab=OUTP}
C {opin.sym} -180 -290 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -180 -270 0 0 {name=p5 lab=CMC}
C {opin.sym} -180 -250 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -180 -230 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -180 -210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -180 -190 0 0 {name=p9 lab=VSS}
