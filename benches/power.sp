* Lunba supply power and bias start-up

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param ramp=100n
.csparam ramp_s={ramp}
.csparam vdd_v={vdd}

* Keep equal to Iref in lunba_fixture, which is added to the supply current.
.csparam reference_a=100u

* supply ramp from zero
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Xfix rfin outp outn gain_lo pd supply lunba_fixture

* idle source and high-gain mode
Rsource rfin 0 50
Rgain gain_lo gain_drive 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vgain gain_drive 0 0

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsupply) v(xfix.ibias)
tran 1n 3u 0 2n

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vsupply) v(xfix.ibias)
echo "vdd_v = $&vdd_v" > power_setup.txt
echo "reference_a = $&reference_a" >> power_setup.txt
echo "ramp_s = $&ramp_s" >> power_setup.txt
.endc

.end
