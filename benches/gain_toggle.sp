* Lunba gain_lo toggled twice under a -22 dBm tone

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* events on whole periods of the tone
* Each phase lets the tank settle for 20 periods, then the gain windows take 20 more.
.param tone=2.45g period={1/tone}
.param low_t={40*period} high_t={low_t+40*period} stop_t={high_t+40*period}
.param emf={sqrt(0.4*pow(10, -22/10))}
.csparam tone_hz={tone}
.csparam low_s={low_t}
.csparam high_s={high_t}
.csparam stop_s={stop_t}

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture

* 50 ohm tone source at -22 dBm
Vtone src 0 sin(0 {emf} {tone})
Rsource src rfin 50

* gain_lo high from low_t to high_t
Vgain gain_drive 0 pwl(0 0 {low_t} 0 {low_t+100p} {vdd} {high_t} {vdd} {high_t+100p} 0)
Rgain gain_drive gain_lo 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid)
save v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn)
save v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn)
save v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is)
save v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os)
save v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
tran 5p $&stop_s 0 5p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata gain_toggle.txt v(src) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid) v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn) v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn) v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is) v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os) v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
echo "tone_hz = $&tone_hz" > gain_toggle_setup.txt
echo "low_s = $&low_s" >> gain_toggle_setup.txt
echo "high_s = $&high_s" >> gain_toggle_setup.txt
echo "stop_s = $&stop_s" >> gain_toggle_setup.txt
.endc

.end
