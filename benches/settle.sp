harsigma settle bench, first integrator full-scale step
* ----------------------------------------------------------------------------
* settle.sp                    first integrator settling and kick
* ----------------------------------------------------------------------------

.include ../spice/integ2.spice
.include ../spice/lpcaps.spice
.include ../spice/wires.spice

.param period = 195.3125n
.param first  = 4u

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5

* rising clock edges at first + n * period
vclock  clk_source 0 pulse(0 {vdd} {first - 13 * period} 1n 1n {period / 2 - 1n} {period})
rclock  clk_source clk 100

* reset released in PH1 of cycles 0 and 3, asserted again in cycle 1
vrstb   rstb_source 0 pwl(0 0 {first + 10n} 0 {first + 12n} {vdd}
+       {first + period + 10n} {vdd} {first + period + 12n} 0
+       {first + 3 * period + 10n} 0 {first + 3 * period + 12n} {vdd})
rrstb   rstb_source rstb 1k

* +FS with the DAC at -FS in cycle 0, then -FS with the DAC at +FS in cycle 3
vbit    bit_source 0 pwl(0 0 {first + 2 * period} 0 {first + 2 * period + 1n} {vdd})
rbit    bit_source bit 1k
vbitb   bitb_source 0 pwl(0 {vdd} {first + 2 * period} {vdd} {first + 2 * period + 1n} 0)
rbitb   bitb_source bitb 1k
vinp    inp_source 0 pwl(0 0.95 {first + 2 * period} 0.95 {first + 2 * period + 1n} 0.25)
rinp    inp_source inp 500
vinn    inn_source 0 pwl(0 0.25 {first + 2 * period} 0.25 {first + 2 * period + 1n} 0.95)
rinn    inn_source inn 500

vrefp   refp_source 0 0.95
rrefp   refp_source vrefp 10
vrefn   refn_source 0 0.25
rrefn   refn_source vrefn 10

* ----------------------------------------------------------------------------
* First integrator, loaded by the second
* ----------------------------------------------------------------------------

xclock  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen
xbias   ibias1 ibias2 vcmx vcmo rstb rst rstn vdd 0 bias
xint1   inp inn botp botn v1p v1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+       ph1 ph2 ph1d ph1db ph2d ph2db rst rstn vcmx vcmo ibias1 vdd 0 integ1
xint2   v1p v1n dacp dacn v2p v2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+       ph1 ph2 ph1d ph1db ph2d ph2db rst rstn vcmx vcmo ibias2 vdd 0 integ2
xdac    bit bitb ph2d ph2db vrefp vrefn botp botn dacp dacn vdd 0 dac
cv2p    v2p 0 20f
cv2n    v2n 0 20f

* time-step breakpoints over the two measured PH2 phases
* These sources drive only their own resistors. A breakpoint every 0.1 ns from
* 1 ns before each measured half cycle holds the step there, so the start-up
* before it runs at the 1 ns limit.
vfine0  fine0 0 pulse(0 1 {first + period / 2 - 1n} 0.1n 0.1n 0.1n 0.4n 252)
rfine0  fine0 0 1meg
vfine3  fine3 0 pulse(0 1 {first + 3.5 * period - 1n} 0.1n 0.1n 0.1n 0.4n 252)
rfine3  fine3 0 1meg

.options num_threads=1

.control
save ph2 v1p v1n
* Every node starts at 0 V with the supply, so no operating point is taken.
* The 1 ns limit with 0.1 ns breakpoints lands within 0.02 ns of a run at a
* 0.05 ns limit throughout, nearer than a 0.1 ns limit throughout does.
tran 0.05n 4.8u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata settle.txt ph2 v1p v1n
.endc
.end
