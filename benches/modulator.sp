harsigma modulator bench, half-scale DC input from a 0 V supply ramp
* ----------------------------------------------------------------------------
* modulator.sp                 whole modulator, half-scale DC input
* ----------------------------------------------------------------------------

.include ../spice/harsigma.spice

.param period   = 195.3125n
.param ramp     = 1u
.param clkstart = 1.5u
.param release  = 3u
.param fullscale = 0.70
.param vin      = {fullscale / 2}

* supply, from 0 V
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.5
cbypass vdd       0   1n

* clock and reset through real source impedances
vclock  clk_source 0 pulse(0 {vdd} {clkstart} 1n 1n {period / 2 - 1n} {period})
rclock  clk_source clk 100
vrstb   rstb_source 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
rrstb   rstb_source rstb 1k

* reference and input, ramped with the supply
vrefp   refp_source 0 pwl(0 0 {ramp} 0.95)
rrefp   refp_source vrefp 10
vrefn   refn_source 0 pwl(0 0 {ramp} 0.25)
rrefn   refn_source vrefn 10
vinp    inp_source 0 pwl(0 0 {ramp} {0.6 + vin / 2})
rinp    inp_source inp 500
vinn    inn_source 0 pwl(0 0 {ramp} {0.6 - vin / 2})
rinn    inn_source inn 500

xdut    vdd 0 clk rstb inp inn vrefp vrefn dout harsigma
cdout   dout 0 10f

* time-step breakpoints through the clockgen cascade
* Every clock edge sets off a chain of gates in clockgen and the comparator
* strobe, with no breakpoint of its own. A Newton step that spans the chain
* can fail, and with the kit's OSDI devices the retry starts from the failed
* iterate, so the run stops. Breakpoints every 0.25 ns for 3 ns after each
* edge, then every 0.5 ns up to 10.5 ns after each rising edge, hold the step
* short there; the stops fell 4.3 ns to 7.2 ns after a rising edge and
* within 0.5 ns of a falling one. These sources drive only their own
* resistors.
vbreak0  break0  0 pulse(0 1 {clkstart + 0}    0.25n 0.25n {period / 2 - 0.25n} {period})
vbreak1  break1  0 pulse(0 1 {clkstart + 0.5n} 0.25n 0.25n {period / 2 - 0.25n} {period})
vbreak2  break2  0 pulse(0 1 {clkstart + 1n}   0.25n 0.25n {period / 2 - 0.25n} {period})
vbreak3  break3  0 pulse(0 1 {clkstart + 1.5n} 0.25n 0.25n {period / 2 - 0.25n} {period})
vbreak4  break4  0 pulse(0 1 {clkstart + 2n}   0.25n 0.25n {period / 2 - 0.25n} {period})
vbreak5  break5  0 pulse(0 1 {clkstart + 2.5n} 0.25n 0.25n {period / 2 - 0.25n} {period})
vbreak6  break6  0 pulse(0 1 {clkstart + 3n}   0.5n  0.5n  0.5n                 {period})
vbreak7  break7  0 pulse(0 1 {clkstart + 5n}   0.5n  0.5n  0.5n                 {period})
vbreak8  break8  0 pulse(0 1 {clkstart + 7n}   0.5n  0.5n  0.5n                 {period})
vbreak9  break9  0 pulse(0 1 {clkstart + 9n}   0.5n  0.5n  0.5n                 {period})
rbreak0  break0  0 1meg
rbreak1  break1  0 1meg
rbreak2  break2  0 1meg
rbreak3  break3  0 1meg
rbreak4  break4  0 1meg
rbreak5  break5  0 1meg
rbreak6  break6  0 1meg
rbreak7  break7  0 1meg
rbreak8  break8  0 1meg
rbreak9  break9  0 1meg

* The swings follow the bit sequence, which any tolerance moves: reltol =
* 5e-5 moves int1 swing at tt by 2.8 mV from 1e-4, and 1e-3 lands within
* 2.4 mV of 5e-5 at 0.6 of the time points. KLU gives the same time points
* as Sparse in less time.
.options num_threads=1 rshunt=1e12 pivrel=1e-2 reltol=1e-3 klu

.control
save clk dout xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.rst i(vsupply) vdd
* Every node starts at 0 V with the supply, so no operating point is taken.
* The 5 ns step limit holds the quiet part of each phase. The bit sequence
* after the settling cycles follows any change of step or tolerance, so the
* swings move by some tens of millivolts between settings (doc/failures.md
* 5.5 and 5.13). The run ends just after the last counted cycle (release
* plus 289 clock periods).
tran 0.5n 59.5u 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata modulator.txt clk dout xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.rst i(vsupply) vdd
.endc
.end
