v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch  first-integrator folded-cascode OTA} -5060 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -5000 -300 0 0 {name=MPREF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: 10 uA diode, 2.5 uA/um sets the mirror density} -4885 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=MPTAIL l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {11 units of MPREF: 110 uA tail, 55 uA slew per side} 95 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 1 {name=MPINP l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {200u/1u: 200 um2 a side keeps its flicker noise near 5 uV in band} 585 -166 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -160 0 0 {name=MPINN l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {200u/1u: 200 um2 a side keeps its flicker noise near 5 uV in band} -585 -166 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 140 0 0 {name=MNSINKP l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 units of MNBN: 110 uA with the Vds offset of the diode, 55 uA folded branch} -1285 134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 1 {name=MNSINKN l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 units of MNBN: 110 uA with the Vds offset of the diode, 55 uA folded branch} 1285 134 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 20 0 0 {name=MNCASP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20u/0.5u: fast folding node, gm about 1 mS} -1170 14 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 1 {name=MNCASN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20u/0.5u: fast folding node, gm about 1 mS} 1170 14 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 140 0 0 {name=MNAUXP l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.7u/4.2u: booster in strong inversion, its Vgs less the shifter's Vsg sets the folding node; long for 1/f} -2185 134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 140 0 1 {name=MNAUXN l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.7u/4.2u: booster in strong inversion, its Vgs less the shifter's Vsg sets the folding node; long for 1/f} 2185 134 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -300 0 0 {name=MPAUXP l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.2u/4u: 2.5 uA load of the booster, large for its 1/f at the cascode gate} -2185 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 1 {name=MPAUXN l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.2u/4u: 2.5 uA load of the booster, large for its 1/f at the cascode gate} 2185 -306 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -140 0 0 {name=MPCASP l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {160u/1u: weak inversion, Vsd,sat low enough for the full output swing} -1170 -146 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -140 0 1 {name=MPCASN l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {160u/1u: weak inversion, Vsd,sat low enough for the full output swing} 1170 -146 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -300 0 0 {name=MPSRCP l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64u/2u at CMC: 55 uA near weak inversion, long for output resistance} -1285 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 1 {name=MPSRCN l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64u/2u at CMC: 55 uA near weak inversion, long for output resistance} 1285 -306 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -4500 -300 0 0 {name=MPBN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/1u: 5 uA into the sink diode} -4385 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -4500 -100 0 0 {name=MNBN l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/2u: unit of the sinks, 5 uA} -4385 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -4100 -100 0 0 {name=MNBPC l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/2u: 5 uA bias leg from VBN} -3985 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -4100 -300 0 0 {name=MPBPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/2u: Vsg puts SRC about 0.25 V below VDD, so MPSRC stays saturated} -3985 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3500 -100 0 0 {name=MNBCM l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/2u: 5 uA bias leg from VBN} -3385 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3500 -300 0 0 {name=MPBCM l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/2u at 5 uA: wider than MPSRC over 11 to cancel the Vds error of the sink mirror} -3385 -306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2500 260 0 1 {name=MPLSP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20u/0.5u: level shifter in weak inversion, well on its source} -2615 254 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 260 0 0 {name=MPLSN l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20u/0.5u: level shifter in weak inversion, well on its source} 2615 254 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2500 -300 0 1 {name=MPLBP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/2u: 2.5 uA into the level shifter, large for 1/f} -2615 -306 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MPLBN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/2u: 2.5 uA into the level shifter, large for 1/f} 2615 -306 0 0 0.2 0.2 {}
N -680 -190 -680 -160 {lab=TAIL}
N -680 -220 -680 -190 {lab=TAIL}
N -1380 -270 -1380 -220 {lab=SRCP}
N -1380 -220 -1380 -170 {lab=SRCP}
N -1380 -140 -1270 -140 {lab=VDD}
N -1380 -110 -1380 -60 {lab=OUTP}
N -1380 -60 -1380 -10 {lab=OUTP}
N -1380 20 -1270 20 {lab=VSS}
N -1380 50 -1380 80 {lab=FOLDP}
N -1380 80 -1380 110 {lab=FOLDP}
N -1380 80 -680 80 {lab=FOLDP}
N -680 -130 -680 80 {lab=FOLDP}
N -680 80 -680 260 {lab=FOLDP}
N -680 260 -2480 260 {lab=FOLDP}
N -2280 -270 -2280 20 {lab=GCP}
N -2280 20 -2280 110 {lab=GCP}
N -2280 20 -1420 20 {lab=GCP}
N -2520 -270 -2520 140 {lab=LSP}
N -2520 140 -2520 230 {lab=LSP}
N -2520 230 -2520 260 {lab=LSP}
N -2520 140 -2320 140 {lab=LSP}
N 680 -190 680 -160 {lab=TAIL}
N 680 -220 680 -190 {lab=TAIL}
N 1380 -270 1380 -220 {lab=SRCN}
N 1380 -220 1380 -170 {lab=SRCN}
N 1380 -140 1270 -140 {lab=VDD}
N 1380 -110 1380 -60 {lab=OUTN}
N 1380 -60 1380 -10 {lab=OUTN}
N 1380 20 1270 20 {lab=VSS}
N 1380 50 1380 80 {lab=FOLDN}
N 1380 80 1380 110 {lab=FOLDN}
N 1380 80 680 80 {lab=FOLDN}
N 680 -130 680 80 {lab=FOLDN}
N 680 80 680 260 {lab=FOLDN}
N 680 260 2480 260 {lab=FOLDN}
N 2280 -270 2280 20 {lab=GCN}
N 2280 20 2280 110 {lab=GCN}
N 2280 20 1420 20 {lab=GCN}
N 2520 -270 2520 140 {lab=LSN}
N 2520 140 2520 230 {lab=LSN}
N 2520 230 2520 260 {lab=LSN}
N 2520 140 2320 140 {lab=LSN}
N -4980 -360 -4980 -330 {lab=VDD}
N -4980 -330 -4980 -300 {lab=VDD}
N -4480 -360 -4480 -330 {lab=VDD}
N -4480 -330 -4480 -300 {lab=VDD}
N -4080 -360 -4080 -330 {lab=VDD}
N -4080 -330 -4080 -300 {lab=VDD}
N -3480 -360 -3480 -330 {lab=VDD}
N -3480 -330 -3480 -300 {lab=VDD}
N -2520 -360 -2520 -330 {lab=VDD}
N -2520 -330 -2520 -300 {lab=VDD}
N -2280 -360 -2280 -330 {lab=VDD}
N -2280 -330 -2280 -300 {lab=VDD}
N -1380 -360 -1380 -330 {lab=VDD}
N -1380 -330 -1380 -300 {lab=VDD}
N 0 -360 0 -330 {lab=VDD}
N 0 -330 0 -300 {lab=VDD}
N 1380 -360 1380 -330 {lab=VDD}
N 1380 -330 1380 -300 {lab=VDD}
N 2280 -360 2280 -330 {lab=VDD}
N 2280 -330 2280 -300 {lab=VDD}
N 2520 -360 2520 -330 {lab=VDD}
N 2520 -330 2520 -300 {lab=VDD}
N -4980 -360 -4480 -360 {lab=VDD}
N -4480 -360 -4080 -360 {lab=VDD}
N -4080 -360 -3480 -360 {lab=VDD}
N -3480 -360 -2520 -360 {lab=VDD}
N -2520 -360 -2280 -360 {lab=VDD}
N -2280 -360 -1380 -360 {lab=VDD}
N -1380 -360 0 -360 {lab=VDD}
N 0 -360 1380 -360 {lab=VDD}
N 1380 -360 2280 -360 {lab=VDD}
N 2280 -360 2520 -360 {lab=VDD}
N -1380 140 -1380 170 {lab=VSS}
N -1380 170 -1380 200 {lab=VSS}
N 1380 140 1380 170 {lab=VSS}
N 1380 170 1380 200 {lab=VSS}
N -2280 140 -2280 170 {lab=VSS}
N -2280 170 -2280 200 {lab=VSS}
N 2280 140 2280 170 {lab=VSS}
N 2280 170 2280 200 {lab=VSS}
N -4480 -100 -4480 -70 {lab=VSS}
N -4480 -70 -4480 -40 {lab=VSS}
N -4080 -100 -4080 -70 {lab=VSS}
N -4080 -70 -4080 -40 {lab=VSS}
N -3480 -100 -3480 -70 {lab=VSS}
N -3480 -70 -3480 -40 {lab=VSS}
N -2520 290 -2520 320 {lab=VSS}
N 2520 290 2520 320 {lab=VSS}
N 0 -270 0 -220 {lab=TAIL}
N 0 -220 -680 -220 {lab=TAIL}
N 0 -220 680 -220 {lab=TAIL}
N -4980 -270 -4980 -240 {lab=IBIAS}
N -4980 -240 -5050 -240 {lab=IBIAS}
N -5050 -240 -5050 -300 {lab=IBIAS}
N -5050 -300 -5020 -300 {lab=IBIAS}
N -4480 -270 -4480 -200 {lab=VBN}
N -4480 -200 -4480 -130 {lab=VBN}
N -4480 -200 -4550 -200 {lab=VBN}
N -4550 -200 -4550 -100 {lab=VBN}
N -4550 -100 -4520 -100 {lab=VBN}
N -4080 -200 -4080 -130 {lab=VBPC}
N -4080 -270 -4080 -240 {lab=VBPC}
N -4080 -240 -4080 -200 {lab=VBPC}
N -4080 -200 -4080 -130 {lab=VBPC}
N -4080 -240 -4150 -240 {lab=VBPC}
N -4150 -240 -4150 -300 {lab=VBPC}
N -4150 -300 -4120 -300 {lab=VBPC}
N -3480 -200 -3480 -130 {lab=VBCM}
N -3480 -270 -3480 -240 {lab=VBCM}
N -3480 -240 -3480 -200 {lab=VBCM}
N -3480 -200 -3480 -130 {lab=VBCM}
N -3480 -240 -3550 -240 {lab=VBCM}
N -3550 -240 -3550 -300 {lab=VBCM}
N -3550 -300 -3520 -300 {lab=VBCM}
C {lab_pin.sym} -720 -160 0 0 {name=l1 lab=INN}
C {lab_pin.sym} -1380 -220 0 1 {name=l2 lab=SRCP}
C {lab_pin.sym} -1420 -300 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} -1420 -140 0 0 {name=l4 lab=VBPC}
C {lab_pin.sym} -1270 -140 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -1380 -60 0 1 {name=l6 lab=OUTP}
C {lab_pin.sym} -1270 20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1380 80 0 1 {name=l8 lab=FOLDP}
C {lab_pin.sym} -1420 140 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} -2280 20 0 1 {name=l10 lab=GCP}
C {lab_pin.sym} -2320 -300 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} -2520 140 0 1 {name=l12 lab=LSP}
C {lab_pin.sym} -2480 -300 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 720 -160 0 1 {name=l14 lab=INP}
C {lab_pin.sym} 1380 -220 0 0 {name=l15 lab=SRCN}
C {lab_pin.sym} 1420 -300 0 1 {name=l16 lab=CMC}
C {lab_pin.sym} 1420 -140 0 1 {name=l17 lab=VBPC}
C {lab_pin.sym} 1270 -140 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1380 -60 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 1270 20 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1380 80 0 0 {name=l21 lab=FOLDN}
C {lab_pin.sym} 1420 140 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 2280 20 0 0 {name=l23 lab=GCN}
C {lab_pin.sym} 2320 -300 0 1 {name=l24 lab=IBIAS}
C {lab_pin.sym} 2520 140 0 0 {name=l25 lab=LSN}
C {lab_pin.sym} 2480 -300 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} -4980 -360 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -1380 200 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -2280 200 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2280 200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -4480 -40 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -4080 -40 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -3480 -40 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -2520 320 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2520 320 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 0 -220 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} -40 -300 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} -5020 -300 0 0 {name=l39 lab=IBIAS}
C {lab_pin.sym} -4980 -240 0 1 {name=l40 lab=IBIAS}
C {lab_pin.sym} -4480 -200 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} -4520 -300 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} -4080 -200 0 1 {name=l43 lab=VBPC}
C {lab_pin.sym} -4120 -100 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} -3480 -200 0 1 {name=l45 lab=VBCM}
C {lab_pin.sym} -3520 -100 0 0 {name=l46 lab=VBN}
T {PMOS-input folded cascode. The NMOS cascodes are regulated by common-source boosters (MNAUX),
because an lv NMOS gives a gm*ro of only 20 to 30. A PMOS follower on its own well shifts the folding node
up into each booster gate, so the folding node sits near 0.2 V at every corner.
VBCM is the CMC level that carries the design branch current, and is the reference of the SC CMFB.} -5060 -820 0 0 0.25 0.25 {}
C {ipin.sym} -5040 -690 0 0 {name=p1 lab=INP}
C {ipin.sym} -5040 -670 0 0 {name=p2 lab=INN}
C {opin.sym} -5040 -650 0 0 {name=p3 lab=OUTP}
C {opin.sym} -5040 -630 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -5040 -610 0 0 {name=p5 lab=CMC}
C {opin.sym} -5040 -590 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -5040 -570 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -5040 -550 0 0 {name=p8 lab=VDD}
C {iopin.sym} -5040 -530 0 0 {name=p9 lab=VSS}
