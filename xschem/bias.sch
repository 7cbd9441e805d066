v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference current, common modes and power-on reset} -680 -400 0 0 0.4 0.4 {}
T {Core: two stacked diodes (MN1A, MN1B) against MN2 and R1, so I R1 = Vgs + dVgs. The PTAT dVgs term and the
falling Vgs term cancel to within a few per cent across process, supply and temperature. MN1A sets the cascode
gate, so MOC1/MOC2 hold the output mirror drains at V(Y), as in MN1B. MSU/MSD/MSK restart the loop from zero.
MND with RD is MN2 with a 19/16 larger resistor, against a copy of the diode-stack current from MNY, MPD and MPY.
Below about 70 % of the final current MND sinks more than MPY sources, which holds DET low and RST high. At low supply
MNY and MPY lose headroom first, which also holds DET low. DET is read by MNI with its source on RD, because the
undecided level of DET sits just above V(RD), which an inverter to VSS would take for high at 0.6 V supply.
Named internal nets: N1 PG Y RS D1 D2 ST DET RD DX DETB DETC DETD NP GOOD RSTX NS VT} -680 -360 0 0 0.25 0.25 {}
C {opin.sym} 760 150 0 0 {name=p1 lab=IBIAS1}
C {opin.sym} 1160 150 0 0 {name=p2 lab=IBIAS2}
C {opin.sym} 1000 1580 0 0 {name=p3 lab=VCMX}
C {opin.sym} 1000 1440 0 0 {name=p4 lab=VCMO}
C {ipin.sym} 1940 1540 0 0 {name=p5 lab=RSTB}
C {opin.sym} 3080 1330 0 0 {name=p6 lab=RST}
C {opin.sym} 3080 1490 0 0 {name=p7 lab=RSTN}
C {iopin.sym} -660 -210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -660 -180 0 0 {name=p9 lab=VSS}
T {Core} -100 -140 0 0 0.3 0.3 {}
T {Output mirrors} 640 -140 0 0 0.3 0.3 {}
T {Start-up} 1440 -140 0 0 0.3 0.3 {}
T {Power-on reset detector} 240 470 0 0 0.3 0.3 {}
T {Common-mode dividers} 100 1100 0 0 0.3 0.3 {}
T {Reset gate and drivers} 1900 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 60 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long for matching and headroom} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 60 0 1 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} -130 50 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MN1A l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets 1.25 uA density, cascode reference} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 340 0 0 {name=MN1B l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror master, matches MN1A} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 200 0 1 {name=MN2 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 x MN1A: sets dVgs} -130 190 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 1 {name=R1 w=0.5u l=44u model=rppd body=VSS spiceprefix=X b=15 m=1}
T {about 350 kohm for 1.25 uA} -130 320 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MOC1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x MN1A: 10 uA, cascode} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MO1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x MN1B: 10 uA} 840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MOC2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x MN1A: 10 uA, cascode} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=MO2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 x MN1B: 10 uA} 1240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MSU l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, mostly off once N1 rises} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=MSD l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN1B, overrides MSU} 1640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MSK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small kick into the mirror} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNY l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN1B: copies the diode current} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MPY l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPD: sources the core current} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MND l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of MN2} 920 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 950 0 1 {name=RD w=0.5u l=44u model=rppd body=VSS spiceprefix=X b=18 m=1}
T {19/16 of R1: trips above 70 %} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MPI l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {quarter of MPD: weak load} 1400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MNI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source on RD: adds hysteresis} 1400 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 660 0 0 {name=MPC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: small inverter device, DETB changes slowly} 1800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 800 0 0 {name=MNC l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak and long: DETB low sits at V(RD)} 1800 790 0 0 0.2 0.2 {}
T {INV} 1620 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 660 0 0 {name=MPE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores full swing} 2260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 800 0 0 {name=MNE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restores full swing} 2260 790 0 0 0.2 0.2 {}
T {INV} 2080 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 660 0 0 {name=MPN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: small NOR device, its inputs change slowly} 2660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 0 0 {name=MPN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/0.5u: small NOR device, its inputs change slowly} 2660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 940 0 0 {name=MNN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/0.5u: small NOR device, its inputs change slowly} 2660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 940 0 0 {name=MNN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/0.5u: small NOR device, its inputs change slowly} 3040 930 0 0 0.2 0.2 {}
T {NOR} 2600 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 1260 0 1 {name=RV1 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=7 m=1}
T {4 x 150 kohm: 2 uA at 1.2 V} 640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1380 0 1 {name=RV2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=7 m=1}
T {matches RV1} 640 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 1 {name=RV3 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=7 m=1}
T {matches RV1} 640 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1620 0 1 {name=RV4 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=7 m=1}
T {matches RV1} 640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1640 0 1 {name=CX model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
T {4 pF: absorbs switch charge packets} 930 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 1 {name=CO model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
T {4 pF: absorbs switch charge packets} 930 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1260 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 2140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2370 1260 0 0 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 2510 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, twice unit width} 2140 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1540 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, twice unit width} 2140 1530 0 0 0.2 0.2 {}
T {NAND} 1960 1630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 1260 0 0 {name=MPB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 pF in about 1 ns} 2790 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1400 0 0 {name=MNB1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 pF in about 1 ns} 2790 1390 0 0 0.2 0.2 {}
T {INV} 2610 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 1260 0 0 {name=MPB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 pF in about 1 ns} 3160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 1400 0 0 {name=MNB2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 pF in about 1 ns} 3160 1390 0 0 0.2 0.2 {}
T {INV} 2990 1520 0 0 0.25 0.25 {}
N 0 30 0 0 {}
N 0 30 0 60 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=VDD}
N 240 30 240 0 {}
N 240 30 240 60 {}
C {lab_pin.sym} 240 0 0 1 {name=l2 lab=VDD}
N 40 60 80 60 {}
N 80 60 140 60 {}
N 140 60 200 60 {}
N 80 60 80 120 {}
N 80 120 0 120 {}
N 0 90 0 120 {}
N 0 120 0 170 {}
N 140 60 140 -40 {}
N 140 -40 400 -40 {}
N 400 -40 1940 -40 {}
N 1940 -40 1940 170 {}
C {lab_wire.sym} 400 -40 0 0 {name=l3 lab=PG}
N 40 200 100 200 {}
N 100 200 160 200 {}
N 160 200 200 200 {}
N 160 200 160 140 {}
N 160 140 240 140 {}
N 240 90 240 120 {}
N 240 120 240 140 {}
N 240 140 240 170 {}
N 240 120 400 120 {}
N 400 120 660 120 {}
N 660 120 1060 120 {}
N 1060 120 1460 120 {}
C {lab_wire.sym} 400 120 0 0 {name=l4 lab=N1}
N 0 200 -60 200 {}
C {lab_pin.sym} -60 200 0 0 {name=l5 lab=VSS}
N 240 200 300 200 {}
C {lab_pin.sym} 300 200 0 1 {name=l6 lab=VSS}
N 0 230 0 270 {}
N 0 270 0 310 {}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=RS}
N 0 370 0 400 {}
C {lab_pin.sym} 0 400 0 0 {name=l8 lab=VSS}
N 240 230 240 270 {}
N 240 270 240 310 {}
N 200 340 160 340 {}
N 160 340 160 270 {}
N 160 270 240 270 {}
N 160 340 160 440 {}
N 160 440 160 800 {}
N 160 440 400 440 {}
N 400 440 660 440 {}
N 660 440 1060 440 {}
N 1060 440 1460 440 {}
C {lab_wire.sym} 400 440 0 0 {name=l9 lab=Y}
N 240 340 240 370 {}
N 240 370 240 400 {}
C {lab_pin.sym} 240 400 0 1 {name=l10 lab=VSS}
N 660 120 660 200 {}
N 660 200 680 200 {}
N 720 170 720 150 {}
N 720 150 760 150 {}
N 720 200 780 200 {}
C {lab_pin.sym} 780 200 0 1 {name=l11 lab=VSS}
N 720 230 720 270 {}
N 720 270 720 310 {}
C {lab_pin.sym} 720 270 0 1 {name=l12 lab=D1}
N 660 440 660 340 {}
N 660 340 680 340 {}
N 720 340 720 370 {}
N 720 370 720 400 {}
C {lab_pin.sym} 720 400 0 1 {name=l13 lab=VSS}
N 1060 120 1060 200 {}
N 1060 200 1080 200 {}
N 1120 170 1120 150 {}
N 1120 150 1160 150 {}
N 1120 200 1180 200 {}
C {lab_pin.sym} 1180 200 0 1 {name=l14 lab=VSS}
N 1120 230 1120 270 {}
N 1120 270 1120 310 {}
C {lab_pin.sym} 1120 270 0 1 {name=l15 lab=D2}
N 1060 440 1060 340 {}
N 1060 340 1080 340 {}
N 1120 340 1120 370 {}
N 1120 370 1120 400 {}
C {lab_pin.sym} 1120 400 0 1 {name=l16 lab=VSS}
N 1520 30 1520 0 {}
N 1520 30 1520 60 {}
C {lab_pin.sym} 1520 0 0 1 {name=l17 lab=VDD}
N 1460 120 1460 60 {}
N 1460 60 1480 60 {}
N 1460 440 1460 340 {}
N 1460 340 1480 340 {}
N 1520 90 1520 200 {}
N 1520 200 1520 310 {}
N 1520 200 1700 200 {}
N 1700 200 1860 200 {}
N 1860 200 1900 200 {}
C {lab_wire.sym} 1700 200 0 0 {name=l18 lab=ST}
N 1520 340 1520 370 {}
N 1520 370 1520 400 {}
C {lab_pin.sym} 1520 400 0 1 {name=l19 lab=VSS}
N 1940 200 1940 230 {}
N 1940 230 1940 260 {}
C {lab_pin.sym} 1940 260 0 1 {name=l20 lab=VSS}
N 1860 200 1860 550 {}
N 1860 550 2480 550 {}
N 2480 550 2480 660 {}
N 2480 660 2500 660 {}
N 2480 660 2480 940 {}
N 2480 940 2500 940 {}
N 320 630 320 600 {}
N 320 630 320 660 {}
C {lab_pin.sym} 320 600 0 1 {name=l21 lab=VDD}
N 280 660 260 660 {}
N 260 660 260 740 {}
N 260 740 320 740 {}
N 320 690 320 720 {}
N 320 720 320 740 {}
N 320 740 320 770 {}
N 320 720 520 720 {}
N 520 720 740 720 {}
C {lab_wire.sym} 520 720 0 0 {name=l22 lab=DX}
N 740 720 740 660 {}
N 740 660 760 660 {}
N 740 660 740 570 {}
N 740 570 1220 570 {}
N 1220 570 1220 660 {}
N 1220 660 1240 660 {}
N 160 800 280 800 {}
N 320 800 320 830 {}
N 320 830 320 860 {}
C {lab_pin.sym} 320 860 0 1 {name=l23 lab=VSS}
N 100 200 100 890 {}
N 100 890 740 890 {}
N 740 890 740 800 {}
N 740 800 760 800 {}
N 800 630 800 600 {}
N 800 630 800 660 {}
C {lab_pin.sym} 800 600 0 1 {name=l24 lab=VDD}
N 800 690 800 740 {}
N 800 740 800 770 {}
N 800 740 1040 740 {}
N 1040 740 1220 740 {}
N 1220 740 1220 800 {}
N 1220 800 1240 800 {}
C {lab_wire.sym} 1040 740 0 0 {name=l25 lab=DET}
N 800 800 860 800 {}
C {lab_pin.sym} 860 800 0 1 {name=l26 lab=VSS}
N 800 830 800 870 {}
N 800 870 800 920 {}
N 800 870 1040 870 {}
N 1040 870 1280 870 {}
N 1280 870 1280 830 {}
C {lab_wire.sym} 1040 870 0 0 {name=l27 lab=RD}
N 800 980 800 1010 {}
C {lab_pin.sym} 800 1010 0 0 {name=l28 lab=VSS}
N 1280 630 1280 600 {}
N 1280 630 1280 660 {}
C {lab_pin.sym} 1280 600 0 1 {name=l29 lab=VDD}
N 1280 690 1280 730 {}
N 1280 730 1280 770 {}
N 1280 730 1460 730 {}
N 1460 730 1640 730 {}
C {lab_wire.sym} 1460 730 0 0 {name=l30 lab=DETB}
N 1280 800 1340 800 {}
C {lab_pin.sym} 1340 800 0 1 {name=l31 lab=VSS}
N 1680 630 1680 600 {}
N 1680 630 1680 660 {}
C {lab_pin.sym} 1680 600 0 1 {name=l32 lab=VDD}
N 1640 660 1640 730 {}
N 1640 730 1640 800 {}
N 1680 690 1680 730 {}
N 1680 730 1680 770 {}
N 1680 730 1880 730 {}
N 1880 730 2100 730 {}
C {lab_wire.sym} 1880 730 0 0 {name=l33 lab=DETC}
N 1680 800 1680 830 {}
N 1680 830 1680 860 {}
C {lab_pin.sym} 1680 860 0 1 {name=l34 lab=VSS}
N 2140 630 2140 600 {}
N 2140 630 2140 660 {}
C {lab_pin.sym} 2140 600 0 1 {name=l35 lab=VDD}
N 2100 660 2100 730 {}
N 2100 730 2100 800 {}
N 2140 690 2140 730 {}
N 2140 730 2140 770 {}
N 2140 730 2320 730 {}
N 2320 730 2440 730 {}
C {lab_wire.sym} 2320 730 0 0 {name=l36 lab=DETD}
N 2140 800 2140 830 {}
N 2140 830 2140 860 {}
C {lab_pin.sym} 2140 860 0 1 {name=l37 lab=VSS}
N 2440 730 2440 800 {}
N 2440 800 2500 800 {}
N 2440 800 2440 1040 {}
N 2440 1040 2860 1040 {}
N 2860 1040 2860 940 {}
N 2860 940 2880 940 {}
N 2540 630 2540 600 {}
N 2540 630 2540 660 {}
C {lab_pin.sym} 2540 600 0 1 {name=l38 lab=VDD}
N 2540 690 2540 730 {}
N 2540 730 2540 770 {}
C {lab_pin.sym} 2540 730 0 1 {name=l39 lab=NP}
N 2540 800 2600 800 {}
C {lab_pin.sym} 2600 800 0 1 {name=l40 lab=VDD}
N 2540 830 2540 880 {}
N 2540 880 2540 910 {}
N 2540 880 2720 880 {}
N 2720 880 2920 880 {}
N 2920 880 2920 910 {}
N 2920 880 3240 880 {}
C {lab_wire.sym} 2720 880 0 0 {name=l41 lab=GOOD}
N 2540 940 2540 970 {}
N 2540 970 2540 1000 {}
C {lab_pin.sym} 2540 1000 0 1 {name=l42 lab=VSS}
N 2920 940 2920 970 {}
N 2920 970 2920 1000 {}
C {lab_pin.sym} 2920 1000 0 1 {name=l43 lab=VSS}
N 3240 880 3240 1150 {}
N 3240 1150 1940 1150 {}
N 1940 1150 1940 1330 {}
N 1940 1330 1980 1330 {}
N 600 1230 600 1200 {}
C {lab_pin.sym} 600 1200 0 1 {name=l44 lab=VDD}
N 600 1290 600 1320 {}
N 600 1320 600 1350 {}
C {lab_pin.sym} 600 1320 0 1 {name=l45 lab=VT}
N 600 1410 600 1440 {}
N 600 1440 600 1470 {}
N 600 1440 900 1440 {}
N 900 1440 1000 1440 {}
N 900 1440 900 1470 {}
N 900 1530 900 1550 {}
C {lab_pin.sym} 900 1550 0 1 {name=l46 lab=VSS}
N 600 1530 600 1580 {}
N 600 1580 600 1590 {}
N 600 1580 900 1580 {}
N 900 1580 1000 1580 {}
N 900 1580 900 1610 {}
N 900 1670 900 1700 {}
C {lab_pin.sym} 900 1700 0 1 {name=l47 lab=VSS}
N 600 1650 600 1680 {}
C {lab_pin.sym} 600 1680 0 1 {name=l48 lab=VSS}
N 2020 1230 2020 1200 {}
N 2020 1230 2020 1260 {}
C {lab_pin.sym} 2020 1200 0 1 {name=l49 lab=VDD}
N 1980 1260 1980 1330 {}
N 1980 1330 1980 1400 {}
N 2020 1290 2020 1330 {}
N 2020 1330 2020 1370 {}
N 2020 1330 2200 1330 {}
N 2200 1330 2390 1330 {}
N 2390 1290 2390 1330 {}
N 2390 1330 2630 1330 {}
C {lab_wire.sym} 2200 1330 0 0 {name=l50 lab=RSTX}
N 2390 1230 2390 1200 {}
N 2390 1230 2390 1260 {}
C {lab_pin.sym} 2390 1200 0 1 {name=l51 lab=VDD}
N 2310 1260 2350 1260 {}
C {lab_pin.sym} 2310 1260 0 0 {name=l52 lab=RSTB}
N 2020 1400 2080 1400 {}
C {lab_pin.sym} 2080 1400 0 1 {name=l53 lab=VSS}
N 2020 1430 2020 1470 {}
N 2020 1470 2020 1510 {}
C {lab_pin.sym} 2020 1470 0 1 {name=l54 lab=NS}
N 2020 1540 2020 1570 {}
N 2020 1570 2020 1600 {}
C {lab_pin.sym} 2020 1600 0 1 {name=l55 lab=VSS}
N 1940 1540 1980 1540 {}
N 2670 1230 2670 1200 {}
N 2670 1230 2670 1260 {}
C {lab_pin.sym} 2670 1200 0 1 {name=l56 lab=VDD}
N 2630 1260 2630 1330 {}
N 2630 1330 2630 1400 {}
N 2670 1290 2670 1330 {}
N 2670 1330 2670 1370 {}
N 2670 1330 2960 1330 {}
N 2960 1330 3000 1330 {}
N 2960 1330 2960 1490 {}
N 2960 1490 3080 1490 {}
N 2670 1400 2670 1430 {}
N 2670 1430 2670 1460 {}
C {lab_pin.sym} 2670 1460 0 1 {name=l57 lab=VSS}
N 3040 1230 3040 1200 {}
N 3040 1230 3040 1260 {}
C {lab_pin.sym} 3040 1200 0 1 {name=l58 lab=VDD}
N 3000 1260 3000 1330 {}
N 3000 1330 3000 1400 {}
N 3040 1290 3040 1330 {}
N 3040 1330 3040 1370 {}
N 3040 1330 3080 1330 {}
N 3040 1400 3040 1430 {}
N 3040 1430 3040 1460 {}
C {lab_pin.sym} 3040 1460 0 1 {name=l59 lab=VSS}
