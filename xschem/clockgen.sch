v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clockgen.sch  non-overlapping two-phase clock generator} -80 -340 0 0 0.4 0.4 {}
T {CLK high gives PH1. Each side is a NAND gated by the other side's delayed complement after an rppd-cmim delay,
so the gap rests mostly on RC and tracks process less than an inverter chain. PHnD is PHn delayed by a second RC for bottom-plate sampling.
Named internal nets: none} -80 -300 0 0 0.25 0.25 {}
T {inverter CK1} 0 -110 0 0 0.2 0.2 {}
T {inverter CK2} 200 -110 0 0 0.2 0.2 {}
T {NAND G1} 400 -110 0 0 0.2 0.2 {}
T {inverter E11} 800 -110 0 0 0.2 0.2 {}
T {inverter E12} 1010 -110 0 0 0.2 0.2 {}
T {inverter E13} 1190 -110 0 0 0.2 0.2 {}
T {inverter F11} 2030 -110 0 0 0.2 0.2 {}
T {inverter F12} 2240 -110 0 0 0.2 0.2 {}
T {inverter F13} 2420 -110 0 0 0.2 0.2 {}
T {inverter E14} 800 290 0 0 0.2 0.2 {}
T {inverter E15} 980 290 0 0 0.2 0.2 {}
T {inverter DA1} 1330 290 0 0 0.2 0.2 {}
T {inverter DB1} 1740 290 0 0 0.2 0.2 {}
T {inverter F14} 2030 290 0 0 0.2 0.2 {}
T {inverter F15} 2210 290 0 0 0.2 0.2 {}
T {inverter FA1} 2760 290 0 0 0.2 0.2 {}
T {inverter FB1} 2980 290 0 0 0.2 0.2 {}
T {NAND G2} 400 810 0 0 0.2 0.2 {}
T {inverter E21} 800 810 0 0 0.2 0.2 {}
T {inverter E22} 1010 810 0 0 0.2 0.2 {}
T {inverter E23} 1190 810 0 0 0.2 0.2 {}
T {inverter F21} 2030 810 0 0 0.2 0.2 {}
T {inverter F22} 2240 810 0 0 0.2 0.2 {}
T {inverter F23} 2420 810 0 0 0.2 0.2 {}
T {inverter E24} 800 1210 0 0 0.2 0.2 {}
T {inverter E25} 980 1210 0 0 0.2 0.2 {}
T {inverter DA2} 1330 1210 0 0 0.2 0.2 {}
T {inverter DB2} 1740 1210 0 0 0.2 0.2 {}
T {inverter F24} 2030 1210 0 0 0.2 0.2 {}
T {inverter F25} 2210 1210 0 0 0.2 0.2 {}
T {inverter FA2} 2760 1210 0 0 0.2 0.2 {}
T {inverter FB2} 2980 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 120 0 0 {name=MNCK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input buffer} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 0 {name=MPCK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input buffer} 50 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 120 0 0 {name=MNCK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input buffer, matches CLKB} 250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MPCK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input buffer, matches CLKB} 250 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 0 {name=MNG1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 450 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 240 0 1 {name=MNG1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 345 234 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPG1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap gate} 450 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPG1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap gate} 670 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 120 0 0 {name=MNE11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, light load on the NAND} 850 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MPE11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the NAND} 850 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 120 0 0 {name=MNE12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver, fanout about 5} 1060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 0 0 0 {name=MPE12 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver, fanout about 5} 1060 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 120 0 0 {name=MNE13 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 0 0 0 {name=MPE13 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1240 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 520 0 0 {name=MNE14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver of the complement} 850 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 0 {name=MPE14 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver of the complement} 850 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MNE15 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1030 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPE15 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1030 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 520 0 0 {name=MNDA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the delay RC} 1380 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 400 0 0 {name=MPDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the delay RC} 1380 336 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 590 0 1 {name=RD1 w=0.5u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7.3 kohm, with CD sets PHnD after PHn} 1585 640 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 670 0 0 {name=CD1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF} 1740 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=MNDB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 1790 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MPDB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 1790 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 120 0 0 {name=MNF11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, light load on the NAND} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 0 0 0 {name=MPF11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the NAND} 2080 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 120 0 0 {name=MNF12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver, fanout about 5} 2290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 0 0 0 {name=MPF12 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver, fanout about 5} 2290 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 120 0 0 {name=MNF13 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MPF13 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2470 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 520 0 0 {name=MNF14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver of the complement} 2080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 400 0 0 {name=MPF14 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver of the complement} 2080 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 520 0 0 {name=MNF15 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2230 400 0 0 {name=MPF15 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2260 336 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 590 0 1 {name=RF1 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {37 kohm, with CF: 2 ns gap at ff, -40 C} 2605 640 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2680 670 0 0 {name=CF1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {121 fF} 2760 664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 520 0 0 {name=MNFA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 2810 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 400 0 0 {name=MPFA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 2810 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=MNFB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the feedback edge} 3030 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MPFB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the feedback edge} 3030 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MNG2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 450 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1160 0 1 {name=MNG2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap gate} 345 1154 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 920 0 0 {name=MPG2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap gate} 450 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 920 0 0 {name=MPG2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap gate} 670 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1040 0 0 {name=MNE21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, light load on the NAND} 850 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 920 0 0 {name=MPE21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the NAND} 850 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 1040 0 0 {name=MNE22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver, fanout about 5} 1060 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 920 0 0 {name=MPE22 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver, fanout about 5} 1060 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 1040 0 0 {name=MNE23 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 920 0 0 {name=MPE23 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1240 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1440 0 0 {name=MNE24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver of the complement} 850 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1320 0 0 {name=MPE24 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver of the complement} 850 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MNE25 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1030 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1320 0 0 {name=MPE25 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 1030 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1440 0 0 {name=MNDA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the delay RC} 1380 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1320 0 0 {name=MPDA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the delay RC} 1380 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1510 0 1 {name=RD2 w=0.5u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7.3 kohm, with CD sets PHnD after PHn} 1585 1560 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1590 0 0 {name=CD2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF} 1740 1584 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1440 0 0 {name=MNDB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 1790 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1320 0 0 {name=MPDB2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 1790 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1040 0 0 {name=MNF21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, light load on the NAND} 2080 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 920 0 0 {name=MPF21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the NAND} 2080 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1040 0 0 {name=MNF22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver, fanout about 5} 2290 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 920 0 0 {name=MPF22 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver, fanout about 5} 2290 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1040 0 0 {name=MNF23 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2470 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 920 0 0 {name=MPF23 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2470 856 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1440 0 0 {name=MNF24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver of the complement} 2080 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1320 0 0 {name=MPF24 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver of the complement} 2080 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 1440 0 0 {name=MNF25 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2230 1320 0 0 {name=MPF25 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 pF of switch gates in about 1 ns at ss, -40 C} 2260 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 1510 0 1 {name=RF2 w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {37 kohm, with CF: 2 ns gap at ff, -40 C} 2605 1560 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2680 1590 0 0 {name=CF2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {121 fF} 2760 1584 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1440 0 0 {name=MNFA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 2810 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 1320 0 0 {name=MPFA2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow RC edge, long L limits crowbar} 2810 1256 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1440 0 0 {name=MNFB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the feedback edge} 3030 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1320 0 0 {name=MPFB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the feedback edge} 3030 1256 0 0 0.2 0.2 {}
N -80 60 -40 60 {}
N -40 0 -40 60 {}
N -40 60 -40 120 {}
N -40 0 0 0 {}
N -40 120 0 120 {}
N 40 30 40 90 {}
N 40 -30 40 0 {}
N 40 120 40 150 {}
N 40 -80 40 -30 {}
N 40 150 40 190 {}
N 40 60 140 60 {}
N 140 60 160 60 {}
N 140 60 140 980 {}
N 140 980 360 980 {}
N 160 0 160 120 {}
N 160 0 200 0 {}
N 160 120 200 120 {}
N 240 30 240 90 {}
N 240 -30 240 0 {}
N 240 120 240 150 {}
N 240 -80 240 -30 {}
N 240 150 240 190 {}
N 240 60 360 60 {}
N 360 0 360 120 {}
N 360 0 400 0 {}
N 360 120 400 120 {}
N 440 -80 660 -80 {}
N 440 -80 440 -30 {}
N 440 -30 440 0 {}
N 440 30 440 90 {}
N 440 60 760 60 {}
N 440 120 540 120 {}
N 440 150 440 210 {}
N 440 240 440 270 {}
N 440 270 440 290 {}
N 660 -80 660 -30 {}
N 660 -30 660 0 {}
N 660 30 660 60 {}
N 600 0 620 0 {}
N 600 0 600 240 {}
N 600 240 480 240 {}
N 600 240 600 780 {}
N 760 0 760 120 {}
N 760 120 760 400 {}
N 760 400 760 520 {}
N 760 0 800 0 {}
N 760 120 800 120 {}
N 840 30 840 90 {}
N 840 -30 840 0 {}
N 840 120 840 150 {}
N 840 -80 840 -30 {}
N 840 150 840 190 {}
N 840 60 970 60 {}
N 970 0 970 120 {}
N 970 0 1010 0 {}
N 970 120 1010 120 {}
N 1050 30 1050 90 {}
N 1050 -30 1050 0 {}
N 1050 120 1050 150 {}
N 1050 -80 1050 -30 {}
N 1050 150 1050 190 {}
N 1050 60 1150 60 {}
N 1150 0 1150 120 {}
N 1150 0 1190 0 {}
N 1150 120 1190 120 {}
N 1230 30 1230 90 {}
N 1230 -30 1230 0 {}
N 1230 120 1230 150 {}
N 1230 -80 1230 -30 {}
N 1230 150 1230 190 {}
N 1230 60 1330 60 {}
N 840 -80 1230 -80 {}
N 840 190 1230 190 {}
N 1990 0 1990 120 {}
N 1990 120 1990 400 {}
N 1990 400 1990 520 {}
N 1990 0 2030 0 {}
N 1990 120 2030 120 {}
N 2070 30 2070 90 {}
N 2070 -30 2070 0 {}
N 2070 120 2070 150 {}
N 2070 -80 2070 -30 {}
N 2070 150 2070 190 {}
N 2070 60 2200 60 {}
N 2200 0 2200 120 {}
N 2200 0 2240 0 {}
N 2200 120 2240 120 {}
N 2280 30 2280 90 {}
N 2280 -30 2280 0 {}
N 2280 120 2280 150 {}
N 2280 -80 2280 -30 {}
N 2280 150 2280 190 {}
N 2280 60 2380 60 {}
N 2380 0 2380 120 {}
N 2380 0 2420 0 {}
N 2380 120 2420 120 {}
N 2460 30 2460 90 {}
N 2460 -30 2460 0 {}
N 2460 120 2460 150 {}
N 2460 -80 2460 -30 {}
N 2460 150 2460 190 {}
N 2460 60 2560 60 {}
N 2070 -80 2460 -80 {}
N 2070 190 2460 190 {}
N 760 400 800 400 {}
N 760 520 800 520 {}
N 840 430 840 490 {}
N 840 370 840 400 {}
N 840 520 840 550 {}
N 840 320 840 370 {}
N 840 550 840 590 {}
N 840 460 940 460 {}
N 940 400 940 520 {}
N 940 400 980 400 {}
N 940 520 980 520 {}
N 1020 430 1020 490 {}
N 1020 370 1020 400 {}
N 1020 520 1020 550 {}
N 1020 320 1020 370 {}
N 1020 550 1020 590 {}
N 1020 460 1120 460 {}
N 840 320 1020 320 {}
N 840 590 1020 590 {}
N 760 250 1290 250 {}
N 1290 250 1290 520 {}
N 1290 400 1330 400 {}
N 1290 520 1330 520 {}
N 1370 430 1370 490 {}
N 1370 370 1370 400 {}
N 1370 520 1370 550 {}
N 1370 320 1370 370 {}
N 1370 550 1370 590 {}
N 1370 460 1600 460 {}
N 1600 460 1600 560 {}
N 1600 620 1660 620 {}
N 1660 620 1700 620 {}
N 1660 620 1660 640 {}
N 1660 700 1660 720 {}
N 1700 400 1700 620 {}
N 1700 400 1740 400 {}
N 1700 520 1740 520 {}
N 1780 430 1780 490 {}
N 1780 370 1780 400 {}
N 1780 520 1780 550 {}
N 1780 320 1780 370 {}
N 1780 550 1780 590 {}
N 1780 460 1990 460 {}
N 1990 400 2030 400 {}
N 1990 520 2030 520 {}
N 2070 430 2070 490 {}
N 2070 370 2070 400 {}
N 2070 520 2070 550 {}
N 2070 320 2070 370 {}
N 2070 550 2070 590 {}
N 2070 460 2170 460 {}
N 2170 400 2170 520 {}
N 2170 400 2210 400 {}
N 2170 520 2210 520 {}
N 2250 430 2250 490 {}
N 2250 370 2250 400 {}
N 2250 520 2250 550 {}
N 2250 320 2250 370 {}
N 2250 550 2250 590 {}
N 2250 460 2370 460 {}
N 2370 460 2620 460 {}
N 2620 460 2620 560 {}
N 2370 460 2370 420 {}
N 2070 320 2250 320 {}
N 2070 590 2250 590 {}
N 2620 620 2680 620 {}
N 2680 620 2720 620 {}
N 2680 620 2680 640 {}
N 2680 700 2680 720 {}
N 2720 400 2720 620 {}
N 2720 400 2760 400 {}
N 2720 520 2760 520 {}
N 2800 430 2800 490 {}
N 2800 370 2800 400 {}
N 2800 520 2800 550 {}
N 2800 320 2800 370 {}
N 2800 550 2800 590 {}
N 2800 460 2940 460 {}
N 2940 400 2940 520 {}
N 2940 400 2980 400 {}
N 2940 520 2980 520 {}
N 3020 430 3020 490 {}
N 3020 370 3020 400 {}
N 3020 520 3020 550 {}
N 3020 320 3020 370 {}
N 3020 550 3020 590 {}
N 2800 320 3020 320 {}
N 2800 590 3020 590 {}
N 3020 460 3240 460 {}
N 3240 460 3240 1720 {}
N 3240 1720 600 1720 {}
N 3020 1380 3200 1380 {}
N 3200 1380 3200 780 {}
N 3200 780 600 780 {}
N 360 920 360 1040 {}
N 360 920 400 920 {}
N 360 1040 400 1040 {}
N 440 840 660 840 {}
N 440 840 440 890 {}
N 440 890 440 920 {}
N 440 950 440 1010 {}
N 440 980 760 980 {}
N 440 1040 540 1040 {}
N 440 1070 440 1130 {}
N 440 1160 440 1190 {}
N 440 1190 440 1210 {}
N 660 840 660 890 {}
N 660 890 660 920 {}
N 660 950 660 980 {}
N 600 920 620 920 {}
N 600 920 600 1160 {}
N 600 1160 480 1160 {}
N 600 1160 600 1720 {}
N 760 920 760 1040 {}
N 760 1040 760 1320 {}
N 760 1320 760 1440 {}
N 760 920 800 920 {}
N 760 1040 800 1040 {}
N 840 950 840 1010 {}
N 840 890 840 920 {}
N 840 1040 840 1070 {}
N 840 840 840 890 {}
N 840 1070 840 1110 {}
N 840 980 970 980 {}
N 970 920 970 1040 {}
N 970 920 1010 920 {}
N 970 1040 1010 1040 {}
N 1050 950 1050 1010 {}
N 1050 890 1050 920 {}
N 1050 1040 1050 1070 {}
N 1050 840 1050 890 {}
N 1050 1070 1050 1110 {}
N 1050 980 1150 980 {}
N 1150 920 1150 1040 {}
N 1150 920 1190 920 {}
N 1150 1040 1190 1040 {}
N 1230 950 1230 1010 {}
N 1230 890 1230 920 {}
N 1230 1040 1230 1070 {}
N 1230 840 1230 890 {}
N 1230 1070 1230 1110 {}
N 1230 980 1330 980 {}
N 840 840 1230 840 {}
N 840 1110 1230 1110 {}
N 1990 920 1990 1040 {}
N 1990 1040 1990 1320 {}
N 1990 1320 1990 1440 {}
N 1990 920 2030 920 {}
N 1990 1040 2030 1040 {}
N 2070 950 2070 1010 {}
N 2070 890 2070 920 {}
N 2070 1040 2070 1070 {}
N 2070 840 2070 890 {}
N 2070 1070 2070 1110 {}
N 2070 980 2200 980 {}
N 2200 920 2200 1040 {}
N 2200 920 2240 920 {}
N 2200 1040 2240 1040 {}
N 2280 950 2280 1010 {}
N 2280 890 2280 920 {}
N 2280 1040 2280 1070 {}
N 2280 840 2280 890 {}
N 2280 1070 2280 1110 {}
N 2280 980 2380 980 {}
N 2380 920 2380 1040 {}
N 2380 920 2420 920 {}
N 2380 1040 2420 1040 {}
N 2460 950 2460 1010 {}
N 2460 890 2460 920 {}
N 2460 1040 2460 1070 {}
N 2460 840 2460 890 {}
N 2460 1070 2460 1110 {}
N 2460 980 2560 980 {}
N 2070 840 2460 840 {}
N 2070 1110 2460 1110 {}
N 760 1320 800 1320 {}
N 760 1440 800 1440 {}
N 840 1350 840 1410 {}
N 840 1290 840 1320 {}
N 840 1440 840 1470 {}
N 840 1240 840 1290 {}
N 840 1470 840 1510 {}
N 840 1380 940 1380 {}
N 940 1320 940 1440 {}
N 940 1320 980 1320 {}
N 940 1440 980 1440 {}
N 1020 1350 1020 1410 {}
N 1020 1290 1020 1320 {}
N 1020 1440 1020 1470 {}
N 1020 1240 1020 1290 {}
N 1020 1470 1020 1510 {}
N 1020 1380 1120 1380 {}
N 840 1240 1020 1240 {}
N 840 1510 1020 1510 {}
N 760 1170 1290 1170 {}
N 1290 1170 1290 1440 {}
N 1290 1320 1330 1320 {}
N 1290 1440 1330 1440 {}
N 1370 1350 1370 1410 {}
N 1370 1290 1370 1320 {}
N 1370 1440 1370 1470 {}
N 1370 1240 1370 1290 {}
N 1370 1470 1370 1510 {}
N 1370 1380 1600 1380 {}
N 1600 1380 1600 1480 {}
N 1600 1540 1660 1540 {}
N 1660 1540 1700 1540 {}
N 1660 1540 1660 1560 {}
N 1660 1620 1660 1640 {}
N 1700 1320 1700 1540 {}
N 1700 1320 1740 1320 {}
N 1700 1440 1740 1440 {}
N 1780 1350 1780 1410 {}
N 1780 1290 1780 1320 {}
N 1780 1440 1780 1470 {}
N 1780 1240 1780 1290 {}
N 1780 1470 1780 1510 {}
N 1780 1380 1990 1380 {}
N 1990 1320 2030 1320 {}
N 1990 1440 2030 1440 {}
N 2070 1350 2070 1410 {}
N 2070 1290 2070 1320 {}
N 2070 1440 2070 1470 {}
N 2070 1240 2070 1290 {}
N 2070 1470 2070 1510 {}
N 2070 1380 2170 1380 {}
N 2170 1320 2170 1440 {}
N 2170 1320 2210 1320 {}
N 2170 1440 2210 1440 {}
N 2250 1350 2250 1410 {}
N 2250 1290 2250 1320 {}
N 2250 1440 2250 1470 {}
N 2250 1240 2250 1290 {}
N 2250 1470 2250 1510 {}
N 2250 1380 2370 1380 {}
N 2370 1380 2620 1380 {}
N 2620 1380 2620 1480 {}
N 2370 1380 2370 1340 {}
N 2070 1240 2250 1240 {}
N 2070 1510 2250 1510 {}
N 2620 1540 2680 1540 {}
N 2680 1540 2720 1540 {}
N 2680 1540 2680 1560 {}
N 2680 1620 2680 1640 {}
N 2720 1320 2720 1540 {}
N 2720 1320 2760 1320 {}
N 2720 1440 2760 1440 {}
N 2800 1350 2800 1410 {}
N 2800 1290 2800 1320 {}
N 2800 1440 2800 1470 {}
N 2800 1240 2800 1290 {}
N 2800 1470 2800 1510 {}
N 2800 1380 2940 1380 {}
N 2940 1320 2940 1440 {}
N 2940 1320 2980 1320 {}
N 2940 1440 2980 1440 {}
N 3020 1350 3020 1410 {}
N 3020 1290 3020 1320 {}
N 3020 1440 3020 1470 {}
N 3020 1240 3020 1290 {}
N 3020 1470 3020 1510 {}
N 2800 1240 3020 1240 {}
N 2800 1510 3020 1510 {}
C {lab_pin.sym} 240 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 240 190 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 440 -80 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 540 120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 440 290 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 840 -80 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 840 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 2070 -80 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 2070 190 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 840 320 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 840 590 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1370 320 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1370 590 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1660 720 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1780 320 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1780 590 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 2070 320 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 2070 590 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 2680 720 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2800 320 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 2800 590 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 440 840 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 540 1040 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 1210 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 840 840 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 840 1110 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2070 840 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2070 1110 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 840 1240 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 840 1510 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1370 1240 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1370 1510 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1660 1640 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1780 1240 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1780 1510 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2070 1240 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 2070 1510 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2680 1640 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2800 1240 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2800 1510 0 0 {name=l40 lab=VSS}
C {ipin.sym} -80 60 0 0 {name=p1 lab=CLK}
C {opin.sym} 1330 60 0 0 {name=p2 lab=PH1}
C {opin.sym} 1120 460 0 0 {name=p3 lab=PH1B}
C {opin.sym} 2560 60 0 0 {name=p4 lab=PH1D}
C {opin.sym} 2370 420 0 0 {name=p5 lab=PH1DB}
C {opin.sym} 1330 980 0 0 {name=p6 lab=PH2}
C {opin.sym} 1120 1380 0 0 {name=p7 lab=PH2B}
C {opin.sym} 2560 980 0 0 {name=p8 lab=PH2D}
C {opin.sym} 2370 1340 0 0 {name=p9 lab=PH2DB}
C {iopin.sym} 40 -80 0 1 {name=p10 lab=VDD}
C {iopin.sym} 40 190 0 1 {name=p11 lab=VSS}
