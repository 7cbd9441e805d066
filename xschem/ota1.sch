v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch  first-integrator folded-cascode OTA} -1900 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1680 -380 0 1 {name=MPREF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPREF  4u/1u: 10 uA diode, 2.5 uA/um sets the mirror density} -1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MPTAIL l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPTAIL  11 units of MPREF: 110 uA tail, 55 uA slew per side} -860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 1 {name=MPINP l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPINP  200u/1u: 200 um2 a side keeps its flicker noise near 5 uV in band} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -260 0 0 {name=MPINN l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPINN  200u/1u: 200 um2 a side keeps its flicker noise near 5 uV in band} -860 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNSINKP l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSINKP  20 units of MNBN: 110 uA with the Vds offset of the diode, 55 uA folded branch} -860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=MNSINKN l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNSINKN  20 units of MNBN: 110 uA with the Vds offset of the diode, 55 uA folded branch} 40 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -160 0 0 {name=MNCASP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCASP  20u/0.5u: fast folding node, gm about 1 mS} -860 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 1 {name=MNCASN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCASN  20u/0.5u: fast folding node, gm about 1 mS} 40 204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -130 0 0 {name=MNAUXP l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNAUXP  0.7u/4.2u: booster in strong inversion, its Vgs less the shifter's Vsg sets the folding node; long for 1/f} -860 276 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -130 0 1 {name=MNAUXN l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNAUXN  0.7u/4.2u: booster in strong inversion, its Vgs less the shifter's Vsg sets the folding node; long for 1/f} 40 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -380 0 0 {name=MPAUXP l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPAUXP  4.2u/4u: 2.5 uA load of the booster, large for its 1/f at the cascode gate} -860 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 1 {name=MPAUXN l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPAUXN  4.2u/4u: 2.5 uA load of the booster, large for its 1/f at the cascode gate} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -280 0 0 {name=MPCASP l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCASP  160u/1u: weak inversion, Vsd,sat low enough for the full output swing} -860 204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 1 {name=MPCASN l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPCASN  160u/1u: weak inversion, Vsd,sat low enough for the full output swing} 40 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -380 0 0 {name=MPSRCP l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSRCP  64u/2u at CMC: 55 uA near weak inversion, long for output resistance} -860 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 1 {name=MPSRCN l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPSRCN  64u/2u at CMC: 55 uA near weak inversion, long for output resistance} 40 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -380 0 0 {name=MPBN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBN  2u/1u: 5 uA into the sink diode} -1740 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 0 0 1 {name=MNBN l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBN  6u/2u: unit of the sinks, 5 uA} -1740 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 0 0 0 {name=MNBPC l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBPC  6u/2u: 5 uA bias leg from VBN} -1740 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -380 0 0 {name=MPBPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBPC  2u/2u: Vsg puts SRC about 0.25 V below VDD, so MPSRC stays saturated} -1740 204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 0 0 0 {name=MNBCM l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNBCM  6u/2u: 5 uA bias leg from VBN} -1740 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -380 0 0 {name=MPBCM l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPBCM  8u/2u at 5 uA: wider than MPSRC over 11 to cancel the Vds error of the sink mirror} -1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -60 0 1 {name=MPLSP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPLSP  20u/0.5u: level shifter in weak inversion, well on its source} -860 312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPLSN l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPLSN  20u/0.5u: level shifter in weak inversion, well on its source} 40 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -380 0 1 {name=MPLBP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPLBP  2u/2u: 2.5 uA into the level shifter, large for 1/f} -860 294 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MPLBN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPLBN  2u/2u: 2.5 uA into the level shifter, large for 1/f} 40 276 0 0 0.2 0.2 {}
N 0 -440 0 -410 {lab=VDD}
N -380 -440 -380 -410 {lab=VDD}
N -580 -440 -580 -410 {lab=VDD}
N -820 -440 -820 -410 {lab=VDD}
N 380 -440 380 -410 {lab=VDD}
N 580 -440 580 -410 {lab=VDD}
N 820 -440 820 -410 {lab=VDD}
N -1700 -440 -1700 -410 {lab=VDD}
N -1460 -440 -1460 -410 {lab=VDD}
N -1260 -440 -1260 -410 {lab=VDD}
N -1060 -440 -1060 -410 {lab=VDD}
N -380 30 -380 80 {lab=VSS}
N 380 30 380 80 {lab=VSS}
N -1460 30 -1460 80 {lab=VSS}
N -1260 30 -1260 80 {lab=VSS}
N -1060 30 -1060 80 {lab=VSS}
N -820 -30 -820 80 {lab=VSS}
N 820 -30 820 80 {lab=VSS}
N -1720 -380 -1700 -380 {lab=VDD}
N -1720 -440 -1720 -380 {lab=VDD}
N -1460 -380 -1440 -380 {lab=VDD}
N -1440 -440 -1440 -380 {lab=VDD}
N -1260 -380 -1240 -380 {lab=VDD}
N -1240 -440 -1240 -380 {lab=VDD}
N -1060 -380 -1040 -380 {lab=VDD}
N -1040 -440 -1040 -380 {lab=VDD}
N 0 -380 20 -380 {lab=VDD}
N 20 -440 20 -380 {lab=VDD}
N -1480 0 -1460 0 {lab=VSS}
N -1480 0 -1480 80 {lab=VSS}
N -1260 0 -1240 0 {lab=VSS}
N -1240 0 -1240 80 {lab=VSS}
N -1060 0 -1040 0 {lab=VSS}
N -1040 0 -1040 80 {lab=VSS}
N -380 -280 -360 -280 {lab=VDD}
N -380 -380 -360 -380 {lab=VDD}
N -360 -380 -360 -280 {lab=VDD}
N -360 -440 -360 -380 {lab=VDD}
N -580 -380 -560 -380 {lab=VDD}
N -560 -440 -560 -380 {lab=VDD}
N -840 -380 -820 -380 {lab=VDD}
N -840 -440 -840 -380 {lab=VDD}
N -380 0 -360 0 {lab=VSS}
N -360 0 -360 80 {lab=VSS}
N -380 -160 -320 -160 {lab=VSS}
N 360 -280 380 -280 {lab=VDD}
N 360 -380 380 -380 {lab=VDD}
N 360 -380 360 -280 {lab=VDD}
N 360 -440 360 -380 {lab=VDD}
N 560 -380 580 -380 {lab=VDD}
N 560 -440 560 -380 {lab=VDD}
N 820 -380 840 -380 {lab=VDD}
N 840 -440 840 -380 {lab=VDD}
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
N -580 -350 -580 -160 {lab=GCP}
N -580 -160 -420 -160 {lab=GCP}
N -580 -100 -580 -90 {lab=VSS}
N -580 -90 -580 -80 {lab=VSS}
N -580 -130 -560 -130 {lab=VSS}
N -560 -130 -560 -90 {lab=VSS}
N -580 -90 -560 -90 {lab=VSS}
N -820 -350 -820 -130 {lab=LSP}
N -820 -130 -820 -110 {lab=LSP}
N -820 -110 -820 -90 {lab=LSP}
N -820 -130 -620 -130 {lab=LSP}
N -850 -60 -820 -60 {lab=LSP}
N -850 -110 -850 -60 {lab=LSP}
N -850 -110 -820 -110 {lab=LSP}
N -680 -60 -380 -60 {lab=FOLDP}
N -780 -60 -680 -60 {lab=FOLDP}
N -780 -380 -700 -380 {lab=IBIAS}
N -700 -380 -620 -380 {lab=IBIAS}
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
N 580 -350 580 -160 {lab=GCN}
N 420 -160 580 -160 {lab=GCN}
N 580 -100 580 -90 {lab=VSS}
N 580 -90 580 -80 {lab=VSS}
N 560 -130 580 -130 {lab=VSS}
N 560 -130 560 -90 {lab=VSS}
N 560 -90 580 -90 {lab=VSS}
N 820 -350 820 -130 {lab=LSN}
N 820 -130 820 -110 {lab=LSN}
N 820 -110 820 -90 {lab=LSN}
N 620 -130 820 -130 {lab=LSN}
N 820 -60 850 -60 {lab=LSN}
N 850 -110 850 -60 {lab=LSN}
N 820 -110 850 -110 {lab=LSN}
N 380 -60 680 -60 {lab=FOLDN}
N 680 -60 780 -60 {lab=FOLDN}
N 700 -380 780 -380 {lab=IBIAS}
N 620 -380 700 -380 {lab=IBIAS}
N -1700 -350 -1700 -320 {lab=IBIAS}
N -1700 -320 -1580 -320 {lab=IBIAS}
N -1580 -380 -1580 -320 {lab=IBIAS}
N -1660 -380 -1580 -380 {lab=IBIAS}
N -1580 -380 -1500 -380 {lab=IBIAS}
N -1700 -320 -1700 -280 {lab=IBIAS}
N -1460 -350 -1460 -80 {lab=VBN}
N -1460 -80 -1460 -30 {lab=VBN}
N -1460 -80 -1380 -80 {lab=VBN}
N -1380 -80 -1380 0 {lab=VBN}
N -1420 0 -1380 0 {lab=VBN}
N -1380 0 -1340 0 {lab=VBN}
N -1340 0 -1300 0 {lab=VBN}
N -1120 0 -1100 0 {lab=VBN}
N -1260 -350 -1260 -320 {lab=VBPC}
N -1260 -320 -1260 -200 {lab=VBPC}
N -1260 -200 -1260 -30 {lab=VBPC}
N -1320 -320 -1260 -320 {lab=VBPC}
N -1320 -380 -1320 -320 {lab=VBPC}
N -1320 -380 -1300 -380 {lab=VBPC}
N -1260 -200 -1220 -200 {lab=VBPC}
N -1060 -350 -1060 -320 {lab=VBCM}
N -1060 -320 -1060 -200 {lab=VBCM}
N -1060 -200 -1060 -30 {lab=VBCM}
N -1120 -320 -1060 -320 {lab=VBCM}
N -1120 -380 -1120 -320 {lab=VBCM}
N -1120 -380 -1100 -380 {lab=VBCM}
N -1060 -200 -1020 -200 {lab=VBCM}
N -1760 -440 -1720 -440 {lab=VDD}
N -1720 -440 -1700 -440 {lab=VDD}
N -1700 -440 -1460 -440 {lab=VDD}
N -1460 -440 -1440 -440 {lab=VDD}
N -1440 -440 -1260 -440 {lab=VDD}
N -1260 -440 -1240 -440 {lab=VDD}
N -1240 -440 -1060 -440 {lab=VDD}
N -1060 -440 -1040 -440 {lab=VDD}
N -1040 -440 -840 -440 {lab=VDD}
N -840 -440 -820 -440 {lab=VDD}
N -820 -440 -580 -440 {lab=VDD}
N -580 -440 -560 -440 {lab=VDD}
N -560 -440 -380 -440 {lab=VDD}
N -380 -440 -360 -440 {lab=VDD}
N -360 -440 0 -440 {lab=VDD}
N 0 -440 20 -440 {lab=VDD}
N 20 -440 360 -440 {lab=VDD}
N 360 -440 380 -440 {lab=VDD}
N 380 -440 560 -440 {lab=VDD}
N 560 -440 580 -440 {lab=VDD}
N 580 -440 820 -440 {lab=VDD}
N 820 -440 840 -440 {lab=VDD}
N -1520 80 -1480 80 {lab=VSS}
N -1480 80 -1460 80 {lab=VSS}
N -1460 80 -1260 80 {lab=VSS}
N -1260 80 -1240 80 {lab=VSS}
N -1240 80 -1060 80 {lab=VSS}
N -1060 80 -1040 80 {lab=VSS}
N -1040 80 -820 80 {lab=VSS}
N -820 80 -380 80 {lab=VSS}
N -380 80 -360 80 {lab=VSS}
N -360 80 360 80 {lab=VSS}
N 360 80 380 80 {lab=VSS}
N 380 80 820 80 {lab=VSS}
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
C {lab_pin.sym} -580 -80 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} -620 -130 0 0 {name=l14 lab=LSP}
C {lab_wire.sym} -680 -60 0 0 {name=l15 lab=FOLDP}
C {lab_wire.sym} -700 -380 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} 240 -260 0 1 {name=l17 lab=INP}
C {lab_wire.sym} 380 -330 0 1 {name=l18 lab=SRCN}
C {lab_pin.sym} 340 -220 0 0 {name=l19 lab=OUTN}
C {lab_wire.sym} 180 -100 0 1 {name=l20 lab=FOLDN}
C {lab_pin.sym} 440 -380 0 1 {name=l21 lab=CMC}
C {lab_pin.sym} 440 -280 0 1 {name=l22 lab=VBPC}
C {lab_pin.sym} 440 0 0 1 {name=l23 lab=VBN}
C {lab_wire.sym} 420 -160 0 1 {name=l24 lab=GCN}
C {lab_pin.sym} 580 -80 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 620 -130 0 1 {name=l26 lab=LSN}
C {lab_wire.sym} 680 -60 0 1 {name=l27 lab=FOLDN}
C {lab_wire.sym} 700 -380 0 1 {name=l28 lab=IBIAS}
C {lab_pin.sym} -1700 -280 0 0 {name=l29 lab=IBIAS}
C {lab_wire.sym} -1340 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} -1120 0 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} -1220 -200 0 1 {name=l32 lab=VBPC}
C {lab_pin.sym} -1020 -200 0 1 {name=l33 lab=VBCM}
C {lab_pin.sym} -1760 -440 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -1520 80 0 0 {name=l35 lab=VSS}
T {PMOS-input folded cascode. The NMOS cascodes are regulated by common-source boosters (MNAUX),
because an lv NMOS gives a gm*ro of only 20 to 30. A PMOS follower on its own well shifts the folding node
up into each booster gate, so the folding node sits near 0.2 V at every corner.
VBCM is the CMC level that carries the design branch current, and is the reference of the SC CMFB.
Named internal nets: TAIL FOLDP FOLDN GCP GCN SRCP SRCN VBN VBPC LSP LSN} -1900 -600 0 0 0.25 0.25 {}
C {ipin.sym} -1880 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -1880 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -1880 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1880 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1880 -320 0 0 {name=p5 lab=CMC}
C {opin.sym} -1880 -300 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -1880 -280 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -1880 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1880 -240 0 0 {name=p9 lab=VSS}
