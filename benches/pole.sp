harsigma pole bench, integrator b and c with the local paths
* ----------------------------------------------------------------------------
* pole.sp                      integrator pole and gain fit
* ----------------------------------------------------------------------------

.include ../spice/integ2.spice
.include ../spice/lpcaps.spice
.include ../spice/wires.spice
.include pole_stimulus.spice

.param period = 195.3125n
.param paths  = 1

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Supply, references and stimulus ramp up from 0 V and the run starts with
* uic, so no operating point is taken with latches and summing nodes floating.

vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5

* Phases straight from the bench, with the edges, delays and gaps that the
* clockgen bench shows at tt, because the generator's own fast edges cost
* most of the time steps of this long deck. The post times its samples from
* the PH1 and PH2 edges, so no marker source adds breakpoints of its own.
.param clock0 = {release - 8 * period}
.param gap    = 5n
.param delay  = 1.5n
.param edge   = 0.2n
.param high   = {period / 2 - gap - edge}
vph1    ph1_source   0 pulse(0 {vdd} {clock0 + gap} {edge} {edge} {high} {period})
vph1b   ph1b_source  0 pulse({vdd} 0 {clock0 + gap} {edge} {edge} {high} {period})
vph1d   ph1d_source  0 pulse(0 {vdd} {clock0 + gap} {edge} {edge} {high + delay} {period})
vph1db  ph1db_source 0 pulse({vdd} 0 {clock0 + gap} {edge} {edge} {high + delay} {period})
vph2    ph2_source   0 pulse(0 {vdd} {clock0 + period / 2 + gap} {edge} {edge} {high} {period})
vph2b   ph2b_source  0 pulse({vdd} 0 {clock0 + period / 2 + gap} {edge} {edge} {high} {period})
vph2d   ph2d_source  0 pulse(0 {vdd} {clock0 + period / 2 + gap} {edge} {edge} {high + delay} {period})
vph2db  ph2db_source 0 pulse({vdd} 0 {clock0 + period / 2 + gap} {edge} {edge} {high + delay} {period})
rph1    ph1_source   ph1   50
rph1b   ph1b_source  ph1b  50
rph1d   ph1d_source  ph1d  50
rph1db  ph1db_source ph1db 50
rph2    ph2_source   ph2   50
rph2b   ph2b_source  ph2b  50
rph2d   ph2d_source  ph2d  50
rph2db  ph2db_source ph2db 50

vrefp   refp_source 0 pwl(0 0 1u 0.95)
rrefp   refp_source vrefp 10
vrefn   refn_source 0 pwl(0 0 1u 0.25)
rrefn   refn_source vrefn 10
rinp    inp_source inp 500
rinn    inn_source inn 500
rbit    bit_source bit 1k
rbitb   bitb_source bitb 1k
rrstb   rstb_source rstb 1k

* paths = 0 leaves the local paths idle for the whole run
vlpen   lpen_source  0 pwl(0 0 1u {vdd * paths})
vlpdis  lpdis_source 0 pwl(0 0 1u {vdd * (1 - paths)})
rlpen   lpen_source  lpen  1k
rlpdis  lpdis_source lpdis 1k

* ----------------------------------------------------------------------------
* Loop without its comparator
* ----------------------------------------------------------------------------

xbias   ibias1 ibias2 vcmx vcmo rstb rst rstn vdd 0 bias
xint1   inp inn botp botn v1p v1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+       lp1 lp2 lp1d lp1db lp2d lp2db rst rstn vcmx vcmo ibias1 vdd 0 integ1
xint2   v1p v1n dacp dacn v2p v2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+       lp1 lp2 lp1d lp1db lp2d lp2db rst rstn vcmx vcmo ibias2 vdd 0 integ2
xdac    bit bitb ph2d ph2db vrefp vrefn botp botn dacp dacn vdd 0 dac

* comparator input load in place of the comparator
cv2p    v2p 0 20f
cv2n    v2n 0 20f

* ----------------------------------------------------------------------------
* Local-path phases
* ----------------------------------------------------------------------------
* While lpen is low the paths idle with their input plates on the outputs and
* their middle and output plates on VCMX.

xlp1on   ph1   lp1   lpen  lpdis vdd 0 tgate
xlp1off  vdd   lp1   lpdis lpen  vdd 0 tgate
xlp2on   ph2   lp2   lpen  lpdis vdd 0 tgate
xlp2off  0     lp2   lpdis lpen  vdd 0 tgate
xlp1don  ph1d  lp1d  lpen  lpdis vdd 0 tgate
xlp1doff vdd   lp1d  lpdis lpen  vdd 0 tgate
xlp1dbon ph1db lp1db lpen  lpdis vdd 0 tgate
xlp1dbof 0     lp1db lpdis lpen  vdd 0 tgate
xlp2don  ph2d  lp2d  lpen  lpdis vdd 0 tgate
xlp2doff 0     lp2d  lpdis lpen  vdd 0 tgate
xlp2dbon ph2db lp2db lpen  lpdis vdd 0 tgate
xlp2dbof vdd   lp2db lpdis lpen  vdd 0 tgate

.options num_threads=1

.control
save ph1 ph2 inp inn bit rstb v1p v1n v2p v2n
set wr_singlescale
set wr_vecnames

* make fits repeats this run at halved tolerances and a relaxed step limit
option reltol=5e-4 abstol=5e-12 vntol=5e-7 chgtol=5e-16
tran 0.2n 15.2u 0 1n uic
wrdata pole.txt ph1 ph2 inp inn bit rstb v1p v1n v2p v2n
.endc
.end
