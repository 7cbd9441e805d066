v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pswitch.sch  high-side PMOS switch} -200 -220 0 0 0.4 0.4 {}
T {Used above 0.8 V (VREFP). 10 um / 0.13 um gives about 300 ohm at ss, -40 C, 1.14 V with the source at 0.95 V.
Wider switches are made of repeated instances.
Named internal nets: none} -200 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} -80 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 140 60 0 0 {name=p2 lab=B}
C {ipin.sym} -80 0 0 0 {name=p4 lab=ENB}
C {iopin.sym} 140 0 0 0 {name=p5 lab=VDD}
N 20 -30 20 -60 {}
N 20 -60 -80 -60 {}
N -80 0 -20 0 {}
N 20 30 20 60 {}
N 20 60 140 60 {}
N 20 0 140 0 {}
