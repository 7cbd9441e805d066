harsigma model block, DAC weights into both integrators
* ----------------------------------------------------------------------------
* dac.sp                       dac with integ2 and a Cs1 load
* ----------------------------------------------------------------------------

.include ../../spice/integ2.spice
.include ../../spice/lpcaps.spice
.include ../../spice/wires.spice

.param period  = 195.3125n
.param ramp    = 1u
.param release = 2u
.param clock0  = 1.5u
.param first   = {release + 4 * period}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Everything ramps up with the supply from 0 V and the run starts with uic,
* so no operating point is taken with latches and summing nodes floating.

vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.5

* phases with the pole bench's gaps, delays and edges
.include ../phases.spice

vrefp   refp_source 0 pwl(0 0 {ramp} 0.95)
rrefp   refp_source vrefp 10
vrefn   refn_source 0 pwl(0 0 {ramp} 0.25)
rrefn   refn_source vrefn 10
vrstb   rstb_source 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
rrstb   rstb_source rstb 1k

* The bit alternates every cycle, changing a quarter period into PH1 as the
* comparator's does, so that integ2 steps by one DAC weight and back and
* neither state leaves 0.3 V.
vbit    bit_source  0 pulse(0 {vdd} {clock0 + period / 4} 1n 1n {period - 1n} {2 * period})
vbitb   bitb_source 0 pulse({vdd} 0 {clock0 + period / 4} 1n 1n {period - 1n} {2 * period})
rbit    bit_source  bit  1k
rbitb   bitb_source bitb 1k

* integ1's output and the input at mid-scale
vmid    mid_source 0 pwl(0 0 {ramp} {vdd / 2})
rv1p    mid_source v1p 500
rv1n    mid_source v1n 500
vin     in_source 0 pwl(0 0 {ramp} 0.6)
rinp    in_source inp 500
rinn    in_source inn 500

* ----------------------------------------------------------------------------
* dac, integ2 and a Cs1 load
* ----------------------------------------------------------------------------

xbias   ibias1 ibias2 vcmx vcmo rstb rst rstn vdd 0 bias
xload   ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xdac    bit bitb ph2d ph2db vrefp vrefn botp botn dacp dacn vdd 0 dac
xint2   v1p v1n dacp dacn v2p v2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+       ph1 ph2 ph1d ph1db ph2d ph2db rst rstn vcmx vcmo ibias2 vdd 0 integ2

* Cs1 as drawn (two units a side), its input switches, and its top plate on
* a virtual ground at VCMX
xinp    inp botp ph1d ph1db vdd 0 tgate
xinn    inn botn ph1d ph1db vdd 0 tgate
xcsp1   topp botp cap_cmim w=25.765u l=25.765u
xcsp2   topp botp cap_cmim w=25.765u l=25.765u
xcsn1   topn botn cap_cmim w=25.765u l=25.765u
xcsn2   topn botn cap_cmim w=25.765u l=25.765u
rtopp   topp vcmx 150
rtopn   topn vcmx 150

* wire loads of the top level and of integ1's bottom plates
cwbp    botp 0 35f
cwbn    botn 0 35f
cwdp    dacp 0 8f
cwdn    dacn 0 8f
cv2p    v2p  0 20f
cv2n    v2n  0 20f

.options num_threads=1

.control
save ph1 ph2 bit v1p v1n v2p v2n botp botn
set wr_singlescale
set wr_vecnames
option reltol=5e-4 abstol=5e-12 vntol=5e-7 chgtol=5e-16
* release, 4 settling cycles and 13 counted ones
tran 0.2n 5.33u 0 1n uic
wrdata dac.txt ph1 ph2 bit v1p v1n v2p v2n botp botn
.endc
.end
