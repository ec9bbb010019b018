* Lunba device voltages with pd high under a 0 dBm tone

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* The transmitter leaks into rfin while pd is high. gain_lo stays low, so only
* the off switches close the arms, which leaves the gates least damped.
.param tone=2.45g period={1/tone}
.param start_t={20*period} stop_t={30*period}
.param off_dbm=0
.param emf={sqrt(0.4*pow(10, off_dbm/10))}
.csparam tone_hz={tone}
.csparam start_s={start_t}
.csparam stop_s={stop_t}

* supply and device, pd high
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Vgain gain_drive 0 0
Rgain gain_drive gain_lo 1k
Vpd pd_drive 0 {vdd}
Rpd pd_drive pd 1k

* 50 ohm tone source
Vtone src 0 sin(0 {emf} {tone})
Rsource src rfin 50

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid)
save v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn)
save v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn)
save v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is)
save v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os)
save v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
tran 10p $&stop_s 0 10p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata off_stress.txt v(src) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid) v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn) v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn) v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is) v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os) v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
echo "tone_hz = $&tone_hz" > off_stress_setup.txt
echo "start_s = $&start_s" >> off_stress_setup.txt
echo "stop_s = $&stop_s" >> off_stress_setup.txt
.endc

.end
