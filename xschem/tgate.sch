v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch  mid-rail transmission gate} -200 -220 0 0 0.4 0.4 {}
T {Used between 0.4 V and 0.8 V. L = 0.5 um because the lv threshold falls with length (0.34 V / 0.46 V at ss, -40 C).
10 um / 0.5 um pair measured 1.8 kohm worst over 0 V to 1.1 V at ss, -40 C, 1.14 V.
Named internal nets: none} -200 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MN l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 1 {name=MP l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 420 60 0 0 {name=p2 lab=B}
C {ipin.sym} 240 0 0 0 {name=p3 lab=EN}
C {ipin.sym} 60 0 0 1 {name=p4 lab=ENB}
C {iopin.sym} -120 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} 420 0 0 0 {name=p6 lab=VSS}
N -120 -60 0 -60 {}
N 0 -60 300 -60 {}
N 0 -60 0 -30 {}
N 300 -60 300 -30 {}
N 0 30 0 60 {}
N 0 60 300 60 {}
N 300 30 300 60 {}
N 300 60 420 60 {}
N 40 0 60 0 {}
N 260 0 240 0 {}
N 0 0 -120 0 {}
N 300 0 420 0 {}
