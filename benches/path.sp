harsigma path bench, local-path charge against its capacitor network
* ----------------------------------------------------------------------------
* path.sp                      local-path charge ratio per stage
* ----------------------------------------------------------------------------

.include ../spice/lpcaps.spice

.param period = 195.3125n
.param swing  = 0.1

* ----------------------------------------------------------------------------
* Supply, levels and phases
* ----------------------------------------------------------------------------
* Everything ramps with the supply from 0 V and the run starts with uic, so no
* operating point is taken with the middle and output plates floating.

.param ramp   = 0.5u
.param clock0 = 0.8u
.param gap    = 5n
.param delay  = 1.5n
.param edge   = 0.2n
.param width  = {period / 2 - gap - edge}

vsupply vdd   0 pwl(0 0 {ramp} {vdd})
vcmx    vcmx  0 pwl(0 0 {ramp} {vdd / 4})
vcmo    vcmo  0 pwl(0 0 {ramp} {vdd / 2})
vhigh   high  0 pwl(0 0 {ramp} {vdd / 2 + swing})
vlow    low   0 pwl(0 0 {ramp} {vdd / 2 - swing})

vph1    ph1_source   0 pulse(0 {vdd} {clock0 + gap} {edge} {edge} {width} {period})
vph1d   ph1d_source  0 pulse(0 {vdd} {clock0 + gap} {edge} {edge} {width + delay} {period})
vph1db  ph1db_source 0 pulse({vdd} 0 {clock0 + gap} {edge} {edge} {width + delay} {period})
vph2    ph2_source   0 pulse(0 {vdd} {clock0 + period / 2 + gap} {edge} {edge} {width} {period})
vph2d   ph2d_source  0 pulse(0 {vdd} {clock0 + period / 2 + gap} {edge} {edge} {width + delay} {period})
vph2db  ph2db_source 0 pulse({vdd} 0 {clock0 + period / 2 + gap} {edge} {edge} {width + delay} {period})
rph1    ph1_source   ph1   50
rph1d   ph1d_source  ph1d  50
rph1db  ph1db_source ph1db 50
rph2    ph2_source   ph2   50
rph2d   ph2d_source  ph2d  50
rph2db  ph2db_source ph2db 50

* ----------------------------------------------------------------------------
* Paths on transistors and on ideal switches
* ----------------------------------------------------------------------------
* Each output plate ends on a held virtual ground at VCMX, whose source
* current carries the transferred charge. The middle node has the wire load
* of the integrators in both versions.


.subckt path1 IN OUT PH1 PH2 PH1D PH1DB PH2D PH2DB VCMX VCMO VDD VSS
xswitch IN INPLATE MID OUTPLATE OUT PH1 PH2 PH1D PH1DB PH2D PH2DB VCMX VCMO VDD VSS localpath
xcaps   INPLATE MID OUTPLATE VSS lpcaps1
cmid    MID VSS 1f
.ends path1

.subckt path2 IN OUT PH1 PH2 PH1D PH1DB PH2D PH2DB VCMX VCMO VDD VSS
xswitch IN INPLATE MID OUTPLATE OUT PH1 PH2 PH1D PH1DB PH2D PH2DB VCMX VCMO VDD VSS localpath
xcaps   INPLATE MID OUTPLATE VSS lpcaps2
cmid    MID VSS 1f
.ends path2

* Ideal switches are smooth conductances of 100 ohm on and 10 Tohm off,
* because ngspice's abrupt sw model stops the run at the first edge.
.subckt switches IN INPLATE MID OUTPLATE OUT PH1 PH2 PH1D PH2D VCMX VCMO VSS
bin     IN       INPLATE i = v(IN, INPLATE) * (1e-2 / (1 + exp(({vdd / 2} - v(PH1D)) / 0.02)) + 1e-13)
bcm     VCMO     INPLATE i = v(VCMO, INPLATE) * (1e-2 / (1 + exp(({vdd / 2} - v(PH2D)) / 0.02)) + 1e-13)
bmid    MID      VCMX    i = v(MID, VCMX) * (1e-2 / (1 + exp(({vdd / 2} - v(PH1)) / 0.02)) + 1e-13)
bout1   OUTPLATE VCMX    i = v(OUTPLATE, VCMX) * (1e-2 / (1 + exp(({vdd / 2} - v(PH1)) / 0.02)) + 1e-13)
bout2   OUTPLATE OUT     i = v(OUTPLATE, OUT) * (1e-2 / (1 + exp(({vdd / 2} - v(PH2)) / 0.02)) + 1e-13)
.ends switches

.subckt ideal1 IN OUT PH1 PH2 PH1D PH2D VCMX VCMO VSS
xswitch IN INPLATE MID OUTPLATE OUT PH1 PH2 PH1D PH2D VCMX VCMO VSS switches
xcaps   INPLATE MID OUTPLATE VSS lpcaps1
cmid    MID VSS 1f
.ends ideal1

.subckt ideal2 IN OUT PH1 PH2 PH1D PH2D VCMX VCMO VSS
xswitch IN INPLATE MID OUTPLATE OUT PH1 PH2 PH1D PH2D VCMX VCMO VSS switches
xcaps   INPLATE MID OUTPLATE VSS lpcaps2
cmid    MID VSS 1f
.ends ideal2

xp1h    high q1h ph1 ph2 ph1d ph1db ph2d ph2db vcmx vcmo vdd 0 path1
xp1l    low  q1l ph1 ph2 ph1d ph1db ph2d ph2db vcmx vcmo vdd 0 path1
xp2h    high q2h ph1 ph2 ph1d ph1db ph2d ph2db vcmx vcmo vdd 0 path2
xp2l    low  q2l ph1 ph2 ph1d ph1db ph2d ph2db vcmx vcmo vdd 0 path2
xi1h    high r1h ph1 ph2 ph1d ph2d vcmx vcmo 0 ideal1
xi1l    low  r1l ph1 ph2 ph1d ph2d vcmx vcmo 0 ideal1
xi2h    high r2h ph1 ph2 ph1d ph2d vcmx vcmo 0 ideal2
xi2l    low  r2l ph1 ph2 ph1d ph2d vcmx vcmo 0 ideal2

vq1h    q1h vcmx 0
vq1l    q1l vcmx 0
vq2h    q2h vcmx 0
vq2l    q2l vcmx 0
vr1h    r1h vcmx 0
vr1l    r1l vcmx 0
vr2h    r2h vcmx 0
vr2l    r2l vcmx 0

.options num_threads=1

.control
save ph2 vq1h#branch vq1l#branch vq2h#branch vq2l#branch vr1h#branch vr1l#branch vr2h#branch vr2l#branch
set wr_singlescale
set wr_vecnames
option reltol=1e-5 abstol=1e-15 chgtol=1e-18
tran 0.1n 3u uic
wrdata path.txt ph2 vq1h#branch vq1l#branch vq2h#branch vq2l#branch vr1h#branch vr1l#branch vr2h#branch vr2l#branch
.endc
.end
