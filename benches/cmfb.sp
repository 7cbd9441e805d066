harsigma cmfb bench, common-mode step on both clocked OTAs
* ----------------------------------------------------------------------------
* cmfb.sp                      switched-capacitor CMFB step response
* ----------------------------------------------------------------------------

.param period = 195.3125n
.param first  = 1u
* 30 cycles before the step, because 20 move the residuals by 0.015 %
.param step   = {first + 30 * period}
.param jump   = 50m
.param ramp   = 0.5u

* ----------------------------------------------------------------------------
* Supply, clock and references
* ----------------------------------------------------------------------------

* supply and references ramp up from 0 V
vsupply vdd_src   0  pwl(0 0 {ramp} {vdd})
rsupply vdd_src   vdd 0.5
cbypass vdd       0  1n
vclock  clk_src   0  pulse(0 {vdd} {first} 1n 1n {period / 2 - 1n} {period})
rclock  clk_src   clk 100
xclock  clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen
cwph1   ph1   0 40f
cwph1b  ph1b  0 40f
cwph2   ph2   0 40f
cwph2b  ph2b  0 40f

vcmx    cmx_src   0  pwl(0 0 {ramp} {vdd / 4})
rcmx    cmx_src   vcmx 1k
ccmx    vcmx      0  5p

* VCMO steps up after 30 cycles, so every output common mode must follow it
vcmo    cmo_src   0  pwl(0 0 {ramp} {vdd / 2} {step} {vdd / 2} {step + 1n} {vdd / 2 + jump})
rcmo    cmo_src   vcmo 1k
ccmo    vcmo      0  5p

vref    ref_src   0  pwl(0 0 {ramp} 0.6)

* bias block for both OTA currents, its VCMX, VCMO and reset outputs unused
xbias   ibias1 ibias2 vcmx_bias vcmo_bias vdd bias_rst bias_rstn vdd 0 bias

* integrator reset, released in PH1 after 4 cycles
vrst    rst_src   0  pwl(0 0 {ramp} {vdd} {first + 4 * period + 20n} {vdd} {first + 4 * period + 21n} 0)
rrst    rst_src   rst 1k

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------

xota1   s1p s1n o1p o1n cmc1 vbcm1 ibias1 vdd 0 ota1
xcmfb1  o1p o1n cmc1 vcmo vbcm1 ph1 ph1b ph2 ph2b vdd 0 cmfb1

cf1p    o1p s1n 10p
cf1n    o1n s1p 10p
cs1p    b1p c1p 2p
cs1n    b1n c1n 2p
rb1p    ref_src b1p 200
rb1n    ref_src b1n 200
xsum1p1 c1p s1p ph2 0 nswitch
xsum1p2 c1p s1p ph2 0 nswitch
xsum1n1 c1n s1n ph2 0 nswitch
xsum1n2 c1n s1n ph2 0 nswitch
xcmx1p1 c1p vcmx ph1 0 nswitch
xcmx1p2 c1p vcmx ph1 0 nswitch
xcmx1n1 c1n vcmx ph1 0 nswitch
xcmx1n2 c1n vcmx ph1 0 nswitch
xrst1p  s1p vcmx rst 0 nswitch
xrst1n  s1n vcmx rst 0 nswitch
cw1sp   s1p 0 20f
cw1sn   s1n 0 20f

* second integrator's sampling capacitors as the load
xgate1p o1p l1p ph1 ph1b vdd 0 tgate
xgate1n o1n l1n ph1 ph1b vdd 0 tgate
cl1p    l1p lb1p 250f
cl1n    l1n lb1n 250f
xlb1p   lb1p vcmx ph1 0 nswitch
xlb1n   lb1n vcmx ph1 0 nswitch
xlo1p   l1p vcmo ph2 ph2b vdd 0 tgate
xlo1n   l1n vcmo ph2 ph2b vdd 0 tgate
xls1p   lb1p vcmx ph2 0 nswitch
xls1n   lb1n vcmx ph2 0 nswitch
cw1op   o1p 0 20f
cw1on   o1n 0 20f

* ----------------------------------------------------------------------------
* Second integrator
* ----------------------------------------------------------------------------

xota2   s2p s2n o2p o2n cmc2 vbcm2 ibias2 vdd 0 ota2
xcmfb2  o2p o2n cmc2 vcmo vbcm2 ph1 ph1b ph2 ph2b vdd 0 cmfb2

cf2p    o2p s2n 500f
cf2n    o2n s2p 500f
cs2p    b2p c2p 350f
cs2n    b2n c2n 350f
rb2p    ref_src b2p 500
rb2n    ref_src b2n 500
xsum2p  c2p s2p ph2 0 nswitch
xsum2n  c2n s2n ph2 0 nswitch
xcmx2p  c2p vcmx ph1 0 nswitch
xcmx2n  c2n vcmx ph1 0 nswitch
xrst2p  s2p vcmx rst 0 nswitch
xrst2n  s2n vcmx rst 0 nswitch
cw2sp   s2p 0 10f
cw2sn   s2n 0 10f

* comparator input and wire
cl2p    o2p 0 10f
cl2n    o2n 0 10f
cw2op   o2p 0 10f
cw2on   o2n 0 10f

.options num_threads=1 method=gear reltol=1e-4

.control
save clk o1p o1n o2p o2n vcmo
* Every node starts at 0 V with the supply, so no operating point is taken.
* The 0.5 ns step limit covers the whole run, because a 2 ns limit with
* breakpoints every 0.5 ns before each sampled edge moves the residuals by up
* to 0.0075 % and the ota2 overshoot from 0.0135 % to 0.0371 %.
tran 0.2n 12.72u 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt clk o1p o1n o2p o2n vcmo
.endc
.end
