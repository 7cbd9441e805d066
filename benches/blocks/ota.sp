harsigma model block, OTA transfer over output and input noise
* ----------------------------------------------------------------------------
* ota.sp                       OTA gain over output, input noise
* ----------------------------------------------------------------------------

* the loops' differential loop-gain probes excite the gain runs
.param vinj = 1
.param iinj = 0

vdd     vdd       0  {vdd}
vref    ref_src   0  0.6
vhigh   high      0  {vdd}
vlow    low       0  0

* servo target of both OTAs
vtarget target    0  0
vzero   zero      0  0

.include ../ota_loops.spice

* Integrating phase (PH2), x1 and x2 for the gain over output. x1n and x2n
* hold zero output for the noise run. Their DC paths are opened above a few
* hertz by series inductors, and 10 uF on each summing node shunts every
* current noise there. The continuous .noise run would integrate the switch
* and gate leakage noise on Cf, where the clocked circuit moves it as a
* charge of about i T a cycle, some 40 dB less at 1 kHz; the switches' own
* noise is the kT/C term of the model.
x1      vdd ref_src ref_src target low high high low loop1
x1n     vdd ref_src ref_src zero   low high high low loop1 ldc=1G csum=10u
x2      vdd ref_src ref_src target low high high low loop2
x2n     vdd ref_src ref_src zero   low high high low loop2 ldc=1G csum=10u

.options num_threads=1 method=gear reltol=1e-4 itl1=500

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* Gain at each output level from a low-frequency AC run, because the
* summing-node voltage is a few microvolts and a DC difference would hold
* only a few digits of it. The levels step outward from zero twice, so that
* each operating point starts near the last.
foreach level 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 -0.00 -0.05 -0.10 -0.15 -0.20 -0.25 -0.30 -0.35 -0.40 -0.45 -0.50
  alter vtarget dc = $level
  op
  let out1 = v(x1.xp) - v(x1.xn)
  let out2 = v(x2.xp) - v(x2.xn)
  echo "output $&out1 $&out2"
  ac lin 1 10 10
  let gain1 = real((v(x1.xp) - v(x1.xn)) / (v(x1.sp) - v(x1.sn)))
  let gain2 = real((v(x2.xp) - v(x2.xn)) / (v(x2.sp) - v(x2.sn)))
  echo "gain $&gain1 $&gain2"
end

* Input noise of each OTA at zero output, 20 Hz to 20 kHz, referred to a
* source in series with its input and listed generator by generator. The
* probes are silenced and the circuit read again, so that only the noise
* source drives the transfer.
alterparam vinj = 0
alterparam loop1 nac = 1
alterparam loop2 nac = 1
reset
noise v(x1n.xp, x1n.xn) v.x1n.vnoise dec 20 20 20k 1
print all
noise v(x2n.xp, x2n.xn) v.x2n.vnoise dec 20 20 20k 1
print all
.endc
.end
