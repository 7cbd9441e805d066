* ----------------------------------------------------------------------------
* ota_loops.spice              OTAs in their integrating-phase networks
* ----------------------------------------------------------------------------
* The bench's DC paths, servos and source resistors carry noisy=0, because
* they exist only for the operating point and their noise would swamp the
* OTA's own in a .noise run (100 Mohm on a summing node alone gives about
* 20 times the OTA's input noise at 1 kHz).

* ----------------------------------------------------------------------------
* First OTA in its integrator
* ----------------------------------------------------------------------------

.subckt loop1 vdd ref sig tgt ph1 ph1b ph2 ph2b target=0 rdc=100Meg ldc=1n nac=0 csum=1e-18
xota    spin sn xp xn cmc vbcm ibias vdd 0 ota1
vnoise  spin sp dc 0 ac {nac}
vbias   ibias ibias_block 0

* own bias block, its second output into a copy of the OTA's bias diode
xbias   ibias_block ibias2 vcmx vcmo vdd rst rstn vdd 0 bias
xload   ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* Middlebrook probes, differential
vprobep yp xp dc 0 ac {vinj}
vproben yn xn dc 0 ac {vinj} 180
iprobep 0 xp dc 0 ac {iinj}
iproben 0 xn dc 0 ac {iinj} 180

* Cf1 and Cs1 with the summing-node and VCMX switches
cfp     yp sn 10p
cfn     yn sp 10p
csp     botp platep 2p
csn     botn platen 2p
rbotp   sig botp 200 noisy=0
rbotn   ref botn 200 noisy=0
xsump1  platep sp ph2 0 nswitch
xsump2  platep sp ph2 0 nswitch
xsumn1  platen sn ph2 0 nswitch
xsumn2  platen sn ph2 0 nswitch
xcmxp1  platep vcmx ph1 0 nswitch
xcmxp2  platep vcmx ph1 0 nswitch
xcmxn1  platen vcmx ph1 0 nswitch
xcmxn2  platen vcmx ph1 0 nswitch
cwsp    sp 0 20f
cwsn    sn 0 20f

* Cs2 of the second integrator, whose summing node is held at VCMX
xgatep  yp c2p ph1 ph1b vdd 0 tgate
xgaten  yn c2n ph1 ph1b vdd 0 tgate
cs2p    c2p c2pb 250f
cs2n    c2n c2nb 250f
xc2p    c2pb vcmx ph1 0 nswitch
xc2n    c2nb vcmx ph1 0 nswitch
xvcmop  c2p vcmo ph2 ph2b vdd 0 tgate
xvcmon  c2n vcmo ph2 ph2b vdd 0 tgate
xsum2p  c2pb vcmx ph2 0 nswitch
xsum2n  c2nb vcmx ph2 0 nswitch

* common-mode feedback and wire
xcmfb   yp yn cmc vcmo vbcm ph1 ph1b ph2 ph2b vdd 0 cmfb1
cwop    yp 0 20f
cwon    yn 0 20f

* DC paths and servos below 1 Hz
rdcp    sp dcp {rdc} noisy=0
rdcn    sn dcn {rdc} noisy=0
ldcp    dcp biasp {ldc}
ldcn    dcn biasn {ldc}
csump   sp 0 {csum}
csumn   sn 0 {csum}
ebiasp  biasp vcmx servo 0 0.5
ebiasn  biasn vcmx servo 0 -0.5
bservo  servo_drive 0 v = 10 * (v(tgt) - v(xp) + v(xn))
rservo  servo_drive servo 1Meg noisy=0
cservo  servo 0 1
bcm     cmc_drive 0 v = v(vbcm) + 10 * ((v(xp) + v(xn)) / 2 - v(vcmo))
rcm     cmc_drive cmc 1Meg noisy=0
ccm     cmc 0 1
* operating-point guesses, so that plain Newton iteration converges
.nodeset v(xp)={vdd/2+target/2} v(xn)={vdd/2-target/2} v(yp)={vdd/2+target/2} v(yn)={vdd/2-target/2}
.nodeset v(sp)={vdd/4} v(sn)={vdd/4}
.nodeset v(cmc)={vdd-0.57} v(vbcm)={vdd-0.57} v(ibias)={vdd-0.62} v(xota.tail)={vdd-0.3}
.nodeset v(xota.foldp)=0.29 v(xota.foldn)=0.29 v(xota.gcp)=0.7 v(xota.gcn)=0.7
.nodeset v(xota.srcp)={vdd-0.29} v(xota.srcn)={vdd-0.29} v(xota.vbn)=0.33 v(xota.vbpc)=0.33
* bias block guesses, taken from its start-up settled state
.nodeset v(xbias.n1)=0.57 v(xbias.pg)={vdd-0.56} v(xbias.y)=0.27 v(xbias.rs)=0.38 v(xbias.d1)=0.27 v(xbias.d2)=0.27
.nodeset v(xbias.st)=0 v(xbias.det)={vdd-0.06} v(xbias.rd)=0.41 v(xbias.dx)={vdd-0.58} v(xbias.detb)=0.41
.nodeset v(xbias.detc)={vdd} v(xbias.detd)=0 v(xbias.np)={vdd} v(xbias.good)={vdd} v(xbias.rstx)=0 v(xbias.ns)=0
.nodeset v(rst)=0 v(rstn)={vdd} v(xbias.vt)={0.75*vdd} v(vcmo)={vdd/2} v(vcmx)={vdd/4} v(ibias2)={vdd-0.6}
.ends loop1

* ----------------------------------------------------------------------------
* Second OTA in its integrator
* ----------------------------------------------------------------------------

.subckt loop2 vdd ref sig tgt ph1 ph1b ph2 ph2b target=0 rdc=100Meg ldc=1n nac=0 csum=1e-18
xota    spin sn xp xn cmc vbcm ibias vdd 0 ota2
vnoise  spin sp dc 0 ac {nac}
vbias   ibias ibias_block 0

* own bias block, its first output into a copy of the OTA's bias diode
xbias   ibias1 ibias_block vcmx vcmo vdd rst rstn vdd 0 bias
xload   ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

vprobep yp xp dc 0 ac {vinj}
vproben yn xn dc 0 ac {vinj} 180
iprobep 0 xp dc 0 ac {iinj}
iproben 0 xn dc 0 ac {iinj} 180

* Cf2, Cs2 and Cd2
cfp     yp sn 500f
cfn     yn sp 500f
csp     botp platep 350f
csn     botn platen 350f
rbotp   sig botp 500 noisy=0
rbotn   ref botn 500 noisy=0
xsump   platep sp ph2 0 nswitch
xsumn   platen sn ph2 0 nswitch
xcmxp   platep vcmx ph1 0 nswitch
xcmxn   platen vcmx ph1 0 nswitch
cwsp    sp 0 10f
cwsn    sn 0 10f

* comparator input, CMFB and wire
ccmpp   yp 0 10f
ccmpn   yn 0 10f
xcmfb   yp yn cmc vcmo vbcm ph1 ph1b ph2 ph2b vdd 0 cmfb2
cwop    yp 0 10f
cwon    yn 0 10f

rdcp    sp dcp {rdc} noisy=0
rdcn    sn dcn {rdc} noisy=0
ldcp    dcp biasp {ldc}
ldcn    dcn biasn {ldc}
csump   sp 0 {csum}
csumn   sn 0 {csum}
ebiasp  biasp vcmx servo 0 0.5
ebiasn  biasn vcmx servo 0 -0.5
bservo  servo_drive 0 v = 10 * (v(tgt) - v(xp) + v(xn))
rservo  servo_drive servo 1Meg noisy=0
cservo  servo 0 1
bcm     cmc_drive 0 v = v(vbcm) + 10 * ((v(xp) + v(xn)) / 2 - v(vcmo))
rcm     cmc_drive cmc 1Meg noisy=0
ccm     cmc 0 1
* operating-point guesses, so that plain Newton iteration converges
.nodeset v(xp)={vdd/2+target/2} v(xn)={vdd/2-target/2} v(yp)={vdd/2+target/2} v(yn)={vdd/2-target/2}
.nodeset v(sp)={vdd/4} v(sn)={vdd/4}
.nodeset v(cmc)={vdd-0.52} v(vbcm)={vdd-0.52} v(ibias)={vdd-0.58} v(xota.tail)={vdd-0.43}
.nodeset v(xota.foldp)=0.34 v(xota.foldn)=0.34 v(xota.gcp)=0.73 v(xota.gcn)=0.73
.nodeset v(xota.srcp)={vdd-0.26} v(xota.srcn)={vdd-0.26} v(xota.vbn)=0.3 v(xota.vbpc)=0.4
* bias block guesses, taken from its start-up settled state
.nodeset v(xbias.n1)=0.57 v(xbias.pg)={vdd-0.56} v(xbias.y)=0.27 v(xbias.rs)=0.38 v(xbias.d1)=0.27 v(xbias.d2)=0.27
.nodeset v(xbias.st)=0 v(xbias.det)={vdd-0.06} v(xbias.rd)=0.41 v(xbias.dx)={vdd-0.58} v(xbias.detb)=0.41
.nodeset v(xbias.detc)={vdd} v(xbias.detd)=0 v(xbias.np)={vdd} v(xbias.good)={vdd} v(xbias.rstx)=0 v(xbias.ns)=0
.nodeset v(rst)=0 v(rstn)={vdd} v(xbias.vt)={0.75*vdd} v(vcmo)={vdd/2} v(vcmx)={vdd/4} v(ibias1)={vdd-0.6}
.ends loop2
