harsigma model block, integrator capacitors at the corner
* ----------------------------------------------------------------------------
* caps.sp                      integrator capacitances from the kit model
* ----------------------------------------------------------------------------
* The units are those of spice/integ1.spice and spice/integ2.spice, one side
* each, so that the ratios carry the kit's area and fringe terms at the
* corner. Each bank is driven on its own and measured at 1 MHz.

* Cs1, two units
vcs1    cs1 0 dc 0 ac 1
xcs1a   cs1 0 cap_cmim w=25.765u l=25.765u
xcs1b   cs1 0 cap_cmim w=25.765u l=25.765u

* Cf1, ten units
vcf1    cf1 0 dc 0 ac 1
xcf1a   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1b   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1c   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1d   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1e   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1f   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1g   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1h   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1i   cf1 0 cap_cmim w=25.765u l=25.765u
xcf1j   cf1 0 cap_cmim w=25.765u l=25.765u

* Cs2, Cd2 and Cf2
vcs2    cs2 0 dc 0 ac 1
xcs2    cs2 0 cap_cmim w=12.9u l=12.9u
vcd2    cd2 0 dc 0 ac 1
xcd2    cd2 0 cap_cmim w=8.15u l=8.15u
vcf2    cf2 0 dc 0 ac 1
xcf2    cf2 0 cap_cmim w=18.2u l=18.2u

.options num_threads=1

.control
ac lin 1 1meg 1meg
foreach bank cs1 cf1 cs2 cd2 cf2
  let farad = -imag(i(v$bank)) / (2 * pi * 1e6)
  echo "capacitance $bank $&farad"
end
.endc
.end
