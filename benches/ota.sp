harsigma ota bench, loop gain and DC gain of both OTAs
* ----------------------------------------------------------------------------
* ota.sp                       OTA loop gain in both phases and DC gain
* ----------------------------------------------------------------------------

.param vinj  = 1
.param iinj  = 0
.param swing1 = 0.45
.param swing2 = 0.30

* ----------------------------------------------------------------------------
* Bench references
* ----------------------------------------------------------------------------

vdd     vdd       0  {vdd}
vref    ref_src   0  0.6

* static phases
vhigh   high      0  {vdd}
vlow    low       0  0

* servo targets: zero differential output and the swing cases
vzero   zero      0  0
vswing1 swing1    0  {swing1}
vswing2 swing2    0  {swing2}

.include ota_loops.spice

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* integrating phase (PH2), transfer phase (PH1), and PH2 at the output swing
x1ph2   vdd ref_src ref_src zero   low  high high low  loop1
x1ph1   vdd ref_src ref_src zero   high low  low  high loop1
x1swing vdd ref_src ref_src swing1 low  high high low  loop1 target={swing1}
x2ph2   vdd ref_src ref_src zero   low  high high low  loop2
x2ph1   vdd ref_src ref_src zero   high low  low  high loop2
x2swing vdd ref_src ref_src swing2 low  high high low  loop2 target={swing2}

.options num_threads=1 method=gear reltol=1e-4 itl1=500

.control
* The operating point must come from plain Newton iteration, so the transient
* fallback is switched off and the post fails on any stepping in the log.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

op
let ota1_swing_v = v(x1swing.xp) - v(x1swing.xn)
let ota2_swing_v = v(x2swing.xp) - v(x2swing.xn)
let ota1_bias_ua = 1e6 * i(v.x1ph2.vbias)
let ota2_bias_ua = 1e6 * i(v.x2ph2.vbias)
print ota1_swing_v ota2_swing_v ota1_bias_ua ota2_bias_ua
wrdata operating.txt v(x1swing.xp) v(x1swing.xn) v(x2swing.xp) v(x2swing.xn)
+ v(x1ph2.xp) v(x1ph2.xn) v(x2ph2.xp) v(x2ph2.xn) v(x1ph2.cmc) v(x1ph2.vbcm) v(x2ph2.cmc) v(x2ph2.vbcm)

* voltage injection
ac dec 20 10 10G
set voltage = $curplot
foreach case x1ph2 x1ph1 x2ph2 x2ph1 x1swing x2swing
  let vx_$case = (v({$case}.xp) - v({$case}.xn)) / 2
  let vy_$case = (v({$case}.yp) - v({$case}.yn)) / 2
  let out_$case = v({$case}.xp) - v({$case}.xn)
  let in_$case = v({$case}.sp) - v({$case}.sn)
end

* current injection
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 10 10G

foreach case x1ph2 x1ph1 x2ph2 x2ph1 x1swing x2swing
  let tv = -{$voltage}.vx_$case / {$voltage}.vy_$case
  let ip = (i(v.{$case}.vprobep) - i(v.{$case}.vproben)) / 2
  let ti = -(1 + ip) / ip
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = {$voltage}.out_$case / {$voltage}.in_$case
  let loop_re = real(loop)
  let loop_im = imag(loop)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata {$case}.txt loop_re loop_im gain_re gain_im
end
.endc
.end
