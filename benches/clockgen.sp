* clockgen.sp  non-overlap, delay, edges and power of clockgen
* ----------------------------------------------------------------------------
* clockgen.sp                         clockgen timing and power testbench
* ----------------------------------------------------------------------------

.param period = 195.3125n
.param start  = {2*period}
.param stop   = {3*period}
.param vcmo   = {vdd/2}
.param vcmx   = {vdd/4}

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

* Supplies ramp from 0 V, because the cross-coupled gates give the operating
* point no unique answer at ss_cold.
vdd    vdd    0  pwl(0 0 50n {vdd})
vload  vddl   0  pwl(0 0 50n {vdd})
vmid   mid    0  {vcmo}
vlow   low    0  {vcmx}
vrefp  vrefp  0  0.95
vrefn  vrefn  0  0.25

vclock clksrc 0  pulse(0 {vdd} 1n 1n 1n {period/2-1n} {period})
rclock clksrc clk 100

* ----------------------------------------------------------------------------
* Generator
* ----------------------------------------------------------------------------

xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 clockgen

* ----------------------------------------------------------------------------
* Switches each phase drives in the modulator
* ----------------------------------------------------------------------------

* integ1: input gates, top-plate and transfer switches
xi1in1  mid  mid  ph1d ph1db vddl 0 tgate
xi1in2  mid  mid  ph1d ph1db vddl 0 tgate
xi1tc1  low  low  ph1  0 nswitch
xi1tc2  low  low  ph1  0 nswitch
xi1ts1  low  low  ph2  0 nswitch
xi1ts2  low  low  ph2  0 nswitch
xi1ts3  low  low  ph2  0 nswitch
xi1ts4  low  low  ph2  0 nswitch

* integ2: input, DAC-plate and VCMO plate gates, top-plate and transfer switches
xi2in1  mid  mid  ph1d ph1db vddl 0 tgate
xi2in2  mid  mid  ph1d ph1db vddl 0 tgate
xi2dc1  mid  mid  ph1d ph1db vddl 0 tgate
xi2dc2  mid  mid  ph1d ph1db vddl 0 tgate
xi2bc1  mid  mid  ph2d ph2db vddl 0 tgate
xi2bc2  mid  mid  ph2d ph2db vddl 0 tgate
xi2tc1  low  low  ph1  0 nswitch
xi2tc2  low  low  ph1  0 nswitch
xi2ts1  low  low  ph2  0 nswitch
xi2ts2  low  low  ph2  0 nswitch

* local paths, two per integrator, plates held at their levels
xlp1 mid mid  low  low  low ph1 ph2 ph1d ph1db ph2d ph2db low mid vddl 0 localpath
xlp2 mid mid  low  low  low ph1 ph2 ph1d ph1db ph2d ph2db low mid vddl 0 localpath
xlp3 mid mid  low  low  low ph1 ph2 ph1d ph1db ph2d ph2db low mid vddl 0 localpath
xlp4 mid mid  low  low  low ph1 ph2 ph1d ph1db ph2d ph2db low mid vddl 0 localpath

* SC common-mode loops, taken as four mid-rail gates per phase per integrator
xcm1  mid mid ph1 ph1b vddl 0 tgate
xcm2  mid mid ph1 ph1b vddl 0 tgate
xcm3  mid mid ph1 ph1b vddl 0 tgate
xcm4  mid mid ph1 ph1b vddl 0 tgate
xcm5  mid mid ph1 ph1b vddl 0 tgate
xcm6  mid mid ph1 ph1b vddl 0 tgate
xcm7  mid mid ph1 ph1b vddl 0 tgate
xcm8  mid mid ph1 ph1b vddl 0 tgate
xcm9  mid mid ph2 ph2b vddl 0 tgate
xcm10 mid mid ph2 ph2b vddl 0 tgate
xcm11 mid mid ph2 ph2b vddl 0 tgate
xcm12 mid mid ph2 ph2b vddl 0 tgate
xcm13 mid mid ph2 ph2b vddl 0 tgate
xcm14 mid mid ph2 ph2b vddl 0 tgate
xcm15 mid mid ph2 ph2b vddl 0 tgate
xcm16 mid mid ph2 ph2b vddl 0 tgate

* comparator strobe and dac decode. The comparator gets 10 mV so it never
* sits metastable, and the dac plates get a DC path for the operating point.
vinn  inn  0 {vcmo-10m}
xcmp  mid inn ph1 d db vddl 0 comparator
xdac  vddl 0 ph2d ph2db vrefp vrefn botp botn dacp dacn vddl 0 dac
cbotp botp 0 2p
cbotn botn 0 2p
cdacp dacp 0 100f
cdacn dacn 0 100f
rbotp botp mid 10meg
rbotn botn mid 10meg
rdacp dacp mid 10meg
rdacn dacn mid 10meg

* wiring, as in the top level
cwp1   ph1   0 40f
cwp1b  ph1b  0 40f
cwp1d  ph1d  0 40f
cwp1db ph1db 0 40f
cwp2   ph2   0 40f
cwp2b  ph2b  0 40f
cwp2d  ph2d  0 40f
cwp2db ph2db 0 40f

.options num_threads=1 method=gear reltol=1e-4
.tran 100p {stop}

* ----------------------------------------------------------------------------
* Crossings in the third period
* ----------------------------------------------------------------------------

.meas tran ph1_up      when v(ph1)={vdd/2}   rise=1 td={start}
.meas tran ph1_down    when v(ph1)={vdd/2}   fall=1 td={start}
.meas tran ph1b_down   when v(ph1b)={vdd/2}  fall=1 td={start}
.meas tran ph1d_down   when v(ph1d)={vdd/2}  fall=1 td={start}
.meas tran ph1db_up    when v(ph1db)={vdd/2} rise=1 td={start}
.meas tran ph2_up      when v(ph2)={vdd/2}   rise=1 td={start}
.meas tran ph2_down    when v(ph2)={vdd/2}   fall=1 td={start}
.meas tran ph2b_down   when v(ph2b)={vdd/2}  fall=1 td={start}
.meas tran ph2d_down   when v(ph2d)={vdd/2}  fall=1 td={start}
.meas tran ph2db_up    when v(ph2db)={vdd/2} rise=1 td={start}

* Strict gap: the phase that opens starts at 10 % of its swing, the one that
* closes must have finished, at 10 % (NMOS gates) or 90 % (PMOS gates).
.meas tran s1_up       when v(ph1)={0.1*vdd}   rise=1 td={start}
.meas tran s1b_down    when v(ph1b)={0.9*vdd}  fall=1 td={start}
.meas tran s1d_down    when v(ph1d)={0.1*vdd}  fall=1 td={start}
.meas tran s1db_up     when v(ph1db)={0.9*vdd} rise=1 td={start}
.meas tran s2_up       when v(ph2)={0.1*vdd}   rise=1 td={start}
.meas tran s2b_down    when v(ph2b)={0.9*vdd}  fall=1 td={start}
.meas tran s2d_down    when v(ph2d)={0.1*vdd}  fall=1 td={start}
.meas tran s2db_up     when v(ph2db)={0.9*vdd} rise=1 td={start}

* ----------------------------------------------------------------------------
* Edges, 10 % to 90 %
* ----------------------------------------------------------------------------

.meas tran r1  trig v(ph1)   val={0.1*vdd} rise=1 td={start} targ v(ph1)   val={0.9*vdd} rise=1 td={start}
.meas tran f1  trig v(ph1)   val={0.9*vdd} fall=1 td={start} targ v(ph1)   val={0.1*vdd} fall=1 td={start}
.meas tran r2  trig v(ph1b)  val={0.1*vdd} rise=1 td={start} targ v(ph1b)  val={0.9*vdd} rise=1 td={start}
.meas tran f2  trig v(ph1b)  val={0.9*vdd} fall=1 td={start} targ v(ph1b)  val={0.1*vdd} fall=1 td={start}
.meas tran r3  trig v(ph1d)  val={0.1*vdd} rise=1 td={start} targ v(ph1d)  val={0.9*vdd} rise=1 td={start}
.meas tran f3  trig v(ph1d)  val={0.9*vdd} fall=1 td={start} targ v(ph1d)  val={0.1*vdd} fall=1 td={start}
.meas tran r4  trig v(ph1db) val={0.1*vdd} rise=1 td={start} targ v(ph1db) val={0.9*vdd} rise=1 td={start}
.meas tran f4  trig v(ph1db) val={0.9*vdd} fall=1 td={start} targ v(ph1db) val={0.1*vdd} fall=1 td={start}
.meas tran r5  trig v(ph2)   val={0.1*vdd} rise=1 td={start} targ v(ph2)   val={0.9*vdd} rise=1 td={start}
.meas tran f5  trig v(ph2)   val={0.9*vdd} fall=1 td={start} targ v(ph2)   val={0.1*vdd} fall=1 td={start}
.meas tran r6  trig v(ph2b)  val={0.1*vdd} rise=1 td={start} targ v(ph2b)  val={0.9*vdd} rise=1 td={start}
.meas tran f6  trig v(ph2b)  val={0.9*vdd} fall=1 td={start} targ v(ph2b)  val={0.1*vdd} fall=1 td={start}
.meas tran r7  trig v(ph2d)  val={0.1*vdd} rise=1 td={start} targ v(ph2d)  val={0.9*vdd} rise=1 td={start}
.meas tran f7  trig v(ph2d)  val={0.9*vdd} fall=1 td={start} targ v(ph2d)  val={0.1*vdd} fall=1 td={start}
.meas tran r8  trig v(ph2db) val={0.1*vdd} rise=1 td={start} targ v(ph2db) val={0.9*vdd} rise=1 td={start}
.meas tran f8  trig v(ph2db) val={0.9*vdd} fall=1 td={start} targ v(ph2db) val={0.1*vdd} fall=1 td={start}

.meas tran supply avg i(vdd) from={start} to={stop}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran gap_ns        param='1e9*min(min(ph2_up-ph1d_down, ph1_up-ph2d_down), min(ph2b_down-ph1db_up, ph1b_down-ph2db_up))'
.meas tran gap_strict_ns param='1e9*min(min(min(s2_up-s1d_down, s1_up-s2d_down), min(s2b_down-s1db_up, s1b_down-s2db_up)), min(min(s2_up-s1db_up, s1_up-s2db_up), min(s2b_down-s1d_down, s1b_down-s2d_down)))'
.meas tran delay1_ns     param='1e9*(ph1d_down-ph1_down)'
.meas tran delay2_ns     param='1e9*(ph2d_down-ph2_down)'
.meas tran skew_ns       param='1e9*max(abs(ph1b_down-ph1_up), abs(ph2b_down-ph2_up))'
.meas tran edge_ns       param='1e9*max(max(max(max(r1,f1),max(r2,f2)),max(max(r3,f3),max(r4,f4))),max(max(max(r5,f5),max(r6,f6)),max(max(r7,f7),max(r8,f8))))'
.meas tran power_uw      param='-1e6*supply*vdd'

.end
