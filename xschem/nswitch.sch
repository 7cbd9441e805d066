v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {nswitch.sch  low-side NMOS switch} -200 -220 0 0 0.4 0.4 {}
T {Used below 0.4 V (summing nodes, VCMX, VREFN). 5 um / 0.13 um gives about 250 ohm at ss, -40 C, 1.14 V
with the source at 0.3 V. Wider switches are made of repeated instances.
Named internal nets: none} -200 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} -80 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 140 60 0 0 {name=p2 lab=B}
C {ipin.sym} -80 0 0 0 {name=p3 lab=EN}
C {iopin.sym} 140 0 0 0 {name=p6 lab=VSS}
N 20 -30 20 -60 {}
N 20 -60 -80 -60 {}
N -80 0 -20 0 {}
N 20 30 20 60 {}
N 20 60 140 60 {}
N 20 0 140 0 {}
