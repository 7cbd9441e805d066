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
.include phases.spice

vrefp   refp_source 0 pwl(0 0 1u 0.95)
rrefp   refp_source vrefp 10
vrefn   refn_source 0 pwl(0 0 1u 0.25)
rrefn   refn_source vrefn 10
rinp    inp_source inp 500
rinn    inn_source inn 500
rbit    bit_source bit 1k
rbitb   bitb_source bitb 1k
rrstb   rstb_source rstb 1k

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
* The local paths take the phases of their integrators, as in the modulator,
* from sources of their own. paths = 0 holds each at its idle level for the
* whole run, with the input plates on the outputs and the middle and output
* plates on VCMX.

.param idle = {1 - paths}
vlp1    lp1_source   0 pulse({vdd * idle} {vdd} {clock0 + gap} {edge} {edge} {high} {period})
vlp1d   lp1d_source  0 pulse({vdd * idle} {vdd} {clock0 + gap} {edge} {edge} {high + delay} {period})
vlp1db  lp1db_source 0 pulse({vdd * paths} 0 {clock0 + gap} {edge} {edge} {high + delay} {period})
vlp2    lp2_source   0 pulse(0 {vdd * paths} {clock0 + period / 2 + gap} {edge} {edge} {high} {period})
vlp2d   lp2d_source  0 pulse(0 {vdd * paths} {clock0 + period / 2 + gap} {edge} {edge} {high + delay} {period})
vlp2db  lp2db_source 0 pulse({vdd} {vdd * idle} {clock0 + period / 2 + gap} {edge} {edge} {high + delay} {period})
rlp1    lp1_source   lp1   50
rlp1d   lp1d_source  lp1d  50
rlp1db  lp1db_source lp1db 50
rlp2    lp2_source   lp2   50
rlp2d   lp2d_source  lp2d  50
rlp2db  lp2db_source lp2db 50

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
