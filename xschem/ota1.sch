v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch  first-integrator folded-cascode OTA} -1700 -640 0 0 0.4 0.4 {}
T {Core} -1340 -510 0 0 0.3 0.3 {}
T {Bias} -1340 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 300 0 1 {name=MPREF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: 10 uA diode, 2.5 uA/um
sets the mirror density} -1420 290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=MPTAIL l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {11 x MPREF: 110 uA tail,
55 uA slew per side} 120 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 1 {name=MPINP l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {200u/1u: 200 um2 keeps
1/f near 5 uV in band} 170 -215 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -260 0 0 {name=MPINN l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {200u/1u: 200 um2 keeps
1/f near 5 uV in band} -170 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 0 0 0 {name=MNSINKP l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 x MNBN: 110 uA with the diode's
Vds offset, 55 uA folded branch} -600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 1 {name=MNSINKN l=2u w=120u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 x MNBN: 110 uA with the diode's
Vds offset, 55 uA folded branch} 600 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -160 0 0 {name=MNCASP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20u/0.5u: fast folding node,
gm about 1 mS} -600 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -160 0 1 {name=MNCASN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20u/0.5u: fast folding node,
gm about 1 mS} 600 -170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -130 0 0 {name=MNAUXP l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.7u/4.2u: booster in strong
inversion, long for 1/f} -940 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -130 0 1 {name=MNAUXN l=4.2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.7u/4.2u: booster in strong
inversion, long for 1/f} 940 -140 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -380 0 0 {name=MPAUXP l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.2u/4u: 2.5 uA booster load,
large for 1/f at the cascode gate} -1050 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -380 0 1 {name=MPAUXN l=4u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.2u/4u: 2.5 uA booster load,
large for 1/f at the cascode gate} 1050 -335 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -280 0 0 {name=MPCASP l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {160u/1u: weak inversion, Vsd,sat
low enough for the full swing} -600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -280 0 1 {name=MPCASN l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {160u/1u: weak inversion, Vsd,sat
low enough for the full swing} 600 -290 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -380 0 0 {name=MPSRCP l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64u/2u: 55 uA near weak inversion,
long for output resistance} -600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -380 0 1 {name=MPSRCN l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64u/2u: 55 uA near weak inversion,
long for output resistance} 600 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 300 0 0 {name=MPBN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/1u: 5 uA into the sink diode} -940 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 560 0 1 {name=MNBN l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/2u: sink unit, 5 uA} -1180 555 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 560 0 0 {name=MNBPC l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/2u: 5 uA bias leg from VBN} -540 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 300 0 0 {name=MPBPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/2u: Vsg puts SRC about 0.25 V
below VDD, keeps MPSRC saturated} -540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 560 0 0 {name=MNBCM l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6u/2u: 5 uA bias leg from VBN} -100 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 300 0 0 {name=MPBCM l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/2u at 5 uA: wider than MPSRC/11
to cancel the sink mirror Vds error} -100 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -60 0 1 {name=MPLSP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20u/0.5u: weak-inversion shifter,
well on its source} -1420 -70 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=MPLSN l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20u/0.5u: weak-inversion shifter,
well on its source} 1420 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -380 0 1 {name=MPLBP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/2u: 2.5 uA into the shifter,
large for 1/f} -1420 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -380 0 0 {name=MPLBN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/2u: 2.5 uA into the shifter,
large for 1/f} 1420 -390 0 0 0.2 0.2 {}
N -1340 -440 -1320 -440 {lab=VDD}
N -1320 -440 -1300 -440 {lab=VDD}
N -1300 -440 -1060 -440 {lab=VDD}
N -1060 -440 -1040 -440 {lab=VDD}
N -1040 -440 -720 -440 {lab=VDD}
N -720 -440 -700 -440 {lab=VDD}
N -700 -440 0 -440 {lab=VDD}
N 0 -440 20 -440 {lab=VDD}
N 20 -440 700 -440 {lab=VDD}
N 700 -440 720 -440 {lab=VDD}
N 720 -440 1040 -440 {lab=VDD}
N 1040 -440 1060 -440 {lab=VDD}
N 1060 -440 1300 -440 {lab=VDD}
N 1300 -440 1320 -440 {lab=VDD}
N -1340 80 -1300 80 {lab=VSS}
N -1300 80 -720 80 {lab=VSS}
N -720 80 -700 80 {lab=VSS}
N -700 80 700 80 {lab=VSS}
N 700 80 720 80 {lab=VSS}
N 720 80 1300 80 {lab=VSS}
N -1300 -440 -1300 -410 {lab=VDD}
N -1320 -380 -1300 -380 {lab=VDD}
N -1320 -440 -1320 -380 {lab=VDD}
N -1300 -350 -1300 -130 {lab=LSP}
N -1300 -130 -1300 -110 {lab=LSP}
N -1300 -110 -1300 -90 {lab=LSP}
N -1300 -130 -1180 -130 {lab=LSP}
N -1180 -130 -1100 -130 {lab=LSP}
N -1330 -60 -1300 -60 {lab=LSP}
N -1330 -110 -1330 -60 {lab=LSP}
N -1330 -110 -1300 -110 {lab=LSP}
N -1300 -30 -1300 80 {lab=VSS}
N -1260 -380 -1180 -380 {lab=IBIAS}
N -1180 -380 -1100 -380 {lab=IBIAS}
N -1260 -60 -900 -60 {lab=FOLDP}
N -900 -60 -720 -60 {lab=FOLDP}
N -1060 -440 -1060 -410 {lab=VDD}
N -1060 -380 -1040 -380 {lab=VDD}
N -1040 -440 -1040 -380 {lab=VDD}
N -1060 -350 -1060 -160 {lab=GCP}
N -1060 -160 -840 -160 {lab=GCP}
N -840 -160 -760 -160 {lab=GCP}
N -1060 -100 -1060 -90 {lab=VSS}
N -1060 -90 -1060 -80 {lab=VSS}
N -1060 -130 -1040 -130 {lab=VSS}
N -1040 -130 -1040 -90 {lab=VSS}
N -1060 -90 -1040 -90 {lab=VSS}
N -720 -440 -720 -410 {lab=VDD}
N -720 -380 -700 -380 {lab=VDD}
N -720 -280 -700 -280 {lab=VDD}
N -700 -380 -700 -280 {lab=VDD}
N -700 -440 -700 -380 {lab=VDD}
N -780 -380 -760 -380 {lab=CMC}
N -780 -280 -760 -280 {lab=VBPC}
N -720 -350 -720 -330 {lab=SRCP}
N -720 -330 -720 -310 {lab=SRCP}
N -720 -250 -720 -220 {lab=OUTP}
N -720 -220 -720 -190 {lab=OUTP}
N -720 -220 -680 -220 {lab=OUTP}
N -720 -160 -660 -160 {lab=VSS}
N -720 -130 -720 -100 {lab=FOLDP}
N -720 -100 -720 -60 {lab=FOLDP}
N -720 -60 -720 -30 {lab=FOLDP}
N -720 -100 -180 -100 {lab=FOLDP}
N -180 -230 -180 -100 {lab=FOLDP}
N -780 0 -760 0 {lab=VBN}
N -720 30 -720 80 {lab=VSS}
N -720 0 -700 0 {lab=VSS}
N -700 0 -700 80 {lab=VSS}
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
N 180 -100 720 -100 {lab=FOLDN}
N 720 -440 720 -410 {lab=VDD}
N 700 -380 720 -380 {lab=VDD}
N 700 -280 720 -280 {lab=VDD}
N 700 -380 700 -280 {lab=VDD}
N 700 -440 700 -380 {lab=VDD}
N 760 -380 780 -380 {lab=CMC}
N 760 -280 780 -280 {lab=VBPC}
N 720 -350 720 -330 {lab=SRCN}
N 720 -330 720 -310 {lab=SRCN}
N 720 -250 720 -220 {lab=OUTN}
N 720 -220 720 -190 {lab=OUTN}
N 680 -220 720 -220 {lab=OUTN}
N 660 -160 720 -160 {lab=VSS}
N 720 -130 720 -100 {lab=FOLDN}
N 720 -100 720 -60 {lab=FOLDN}
N 720 -60 720 -30 {lab=FOLDN}
N 760 0 780 0 {lab=VBN}
N 720 30 720 80 {lab=VSS}
N 700 0 720 0 {lab=VSS}
N 700 0 700 80 {lab=VSS}
N 1060 -440 1060 -410 {lab=VDD}
N 1040 -380 1060 -380 {lab=VDD}
N 1040 -440 1040 -380 {lab=VDD}
N 1060 -350 1060 -160 {lab=GCN}
N 840 -160 1060 -160 {lab=GCN}
N 760 -160 840 -160 {lab=GCN}
N 1060 -100 1060 -90 {lab=VSS}
N 1060 -90 1060 -80 {lab=VSS}
N 1040 -130 1060 -130 {lab=VSS}
N 1040 -130 1040 -90 {lab=VSS}
N 1040 -90 1060 -90 {lab=VSS}
N 1300 -440 1300 -410 {lab=VDD}
N 1300 -380 1320 -380 {lab=VDD}
N 1320 -440 1320 -380 {lab=VDD}
N 1300 -350 1300 -130 {lab=LSN}
N 1300 -130 1300 -110 {lab=LSN}
N 1300 -110 1300 -90 {lab=LSN}
N 1180 -130 1300 -130 {lab=LSN}
N 1100 -130 1180 -130 {lab=LSN}
N 1300 -60 1330 -60 {lab=LSN}
N 1330 -110 1330 -60 {lab=LSN}
N 1300 -110 1330 -110 {lab=LSN}
N 1300 -30 1300 80 {lab=VSS}
N 1100 -380 1180 -380 {lab=IBIAS}
N 1180 -380 1260 -380 {lab=IBIAS}
N 900 -60 1260 -60 {lab=FOLDN}
N 720 -60 900 -60 {lab=FOLDN}
N -1340 240 -1320 240 {lab=VDD}
N -1320 240 -1300 240 {lab=VDD}
N -1300 240 -1060 240 {lab=VDD}
N -1060 240 -1040 240 {lab=VDD}
N -1040 240 -660 240 {lab=VDD}
N -660 240 -640 240 {lab=VDD}
N -640 240 -220 240 {lab=VDD}
N -220 240 -200 240 {lab=VDD}
N -1120 640 -1080 640 {lab=VSS}
N -1080 640 -1060 640 {lab=VSS}
N -1060 640 -660 640 {lab=VSS}
N -660 640 -640 640 {lab=VSS}
N -640 640 -220 640 {lab=VSS}
N -220 640 -200 640 {lab=VSS}
N -1300 240 -1300 270 {lab=VDD}
N -1320 300 -1300 300 {lab=VDD}
N -1320 240 -1320 300 {lab=VDD}
N -1300 330 -1300 360 {lab=IBIAS}
N -1300 360 -1180 360 {lab=IBIAS}
N -1180 300 -1180 360 {lab=IBIAS}
N -1260 300 -1180 300 {lab=IBIAS}
N -1180 300 -1100 300 {lab=IBIAS}
N -1300 360 -1300 400 {lab=IBIAS}
N -1060 240 -1060 270 {lab=VDD}
N -1060 300 -1040 300 {lab=VDD}
N -1040 240 -1040 300 {lab=VDD}
N -1060 330 -1060 480 {lab=VBN}
N -1060 480 -1060 530 {lab=VBN}
N -1060 480 -980 480 {lab=VBN}
N -980 480 -980 560 {lab=VBN}
N -1020 560 -980 560 {lab=VBN}
N -980 560 -860 560 {lab=VBN}
N -860 560 -700 560 {lab=VBN}
N -1060 590 -1060 640 {lab=VSS}
N -1080 560 -1060 560 {lab=VSS}
N -1080 560 -1080 640 {lab=VSS}
N -660 240 -660 270 {lab=VDD}
N -660 300 -640 300 {lab=VDD}
N -640 240 -640 300 {lab=VDD}
N -660 330 -660 360 {lab=VBPC}
N -660 360 -660 430 {lab=VBPC}
N -660 430 -660 530 {lab=VBPC}
N -720 360 -660 360 {lab=VBPC}
N -720 300 -720 360 {lab=VBPC}
N -720 300 -700 300 {lab=VBPC}
N -660 430 -620 430 {lab=VBPC}
N -660 590 -660 640 {lab=VSS}
N -660 560 -640 560 {lab=VSS}
N -640 560 -640 640 {lab=VSS}
N -220 240 -220 270 {lab=VDD}
N -220 300 -200 300 {lab=VDD}
N -200 240 -200 300 {lab=VDD}
N -220 330 -220 360 {lab=VBCM}
N -220 360 -220 430 {lab=VBCM}
N -220 430 -220 530 {lab=VBCM}
N -280 360 -220 360 {lab=VBCM}
N -280 300 -280 360 {lab=VBCM}
N -280 300 -260 300 {lab=VBCM}
N -220 430 -180 430 {lab=VBCM}
N -280 560 -260 560 {lab=VBN}
N -220 590 -220 640 {lab=VSS}
N -220 560 -200 560 {lab=VSS}
N -200 560 -200 640 {lab=VSS}
C {lab_pin.sym} -660 -160 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 660 -160 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 0 -320 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -60 -380 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} -240 -260 0 0 {name=l5 lab=INN}
C {lab_wire.sym} -720 -330 0 0 {name=l6 lab=SRCP}
C {lab_pin.sym} -680 -220 0 1 {name=l7 lab=OUTP}
C {lab_wire.sym} -180 -100 0 0 {name=l8 lab=FOLDP}
C {lab_pin.sym} -780 -380 0 0 {name=l9 lab=CMC}
C {lab_pin.sym} -780 -280 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} -780 0 0 0 {name=l11 lab=VBN}
C {lab_wire.sym} -840 -160 0 0 {name=l12 lab=GCP}
C {lab_pin.sym} -1060 -80 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} -1180 -130 0 0 {name=l14 lab=LSP}
C {lab_wire.sym} -900 -60 0 0 {name=l15 lab=FOLDP}
C {lab_wire.sym} -1180 -380 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} 240 -260 0 1 {name=l17 lab=INP}
C {lab_wire.sym} 720 -330 0 1 {name=l18 lab=SRCN}
C {lab_pin.sym} 680 -220 0 0 {name=l19 lab=OUTN}
C {lab_wire.sym} 180 -100 0 1 {name=l20 lab=FOLDN}
C {lab_pin.sym} 780 -380 0 1 {name=l21 lab=CMC}
C {lab_pin.sym} 780 -280 0 1 {name=l22 lab=VBPC}
C {lab_pin.sym} 780 0 0 1 {name=l23 lab=VBN}
C {lab_wire.sym} 840 -160 0 1 {name=l24 lab=GCN}
C {lab_pin.sym} 1060 -80 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 1180 -130 0 1 {name=l26 lab=LSN}
C {lab_wire.sym} 900 -60 0 1 {name=l27 lab=FOLDN}
C {lab_wire.sym} 1180 -380 0 1 {name=l28 lab=IBIAS}
C {lab_pin.sym} -1300 400 0 0 {name=l29 lab=IBIAS}
C {lab_wire.sym} -860 560 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} -280 560 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} -620 430 0 1 {name=l32 lab=VBPC}
C {lab_pin.sym} -180 430 0 1 {name=l33 lab=VBCM}
C {lab_pin.sym} -1340 -440 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -1340 80 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -1340 240 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} -1120 640 0 0 {name=l37 lab=VSS}
T {PMOS-input folded cascode. The NMOS cascodes are regulated by common-source boosters (MNAUX),
because an lv NMOS gives a gm*ro of only 20 to 30. A PMOS follower on its own well shifts the folding node
up into each booster gate, so the folding node sits near 0.2 V at every corner.
VBCM is the CMC level that carries the design branch current, and is the reference of the SC CMFB.
Named internal nets: TAIL FOLDP FOLDN GCP GCN SRCP SRCN VBN VBPC LSP LSN} -1700 -600 0 0 0.25 0.25 {}
C {ipin.sym} -1620 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -1620 -280 0 0 {name=p2 lab=INN}
C {opin.sym} -1620 -260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1620 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1620 -220 0 0 {name=p5 lab=CMC}
C {opin.sym} -1620 -200 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -1620 -180 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -1620 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1620 -140 0 0 {name=p9 lab=VSS}
