* Lunba pd toggled twice under a -22 dBm tone

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* events on whole periods of the tone
* The LNA runs for 40 periods, is off for 250 periods (102 ns), and is given
* 3000 periods (1.22 us) to wake before the next edge and at the end.
.param tone=2.45g period={1/tone}
.param off1_t={40*period} on1_t={off1_t+250*period}
.param off2_t={on1_t+3000*period} on2_t={off2_t+250*period} stop_t={on2_t+3000*period}
.param emf={sqrt(0.4*pow(10, -22/10))}
.csparam tone_hz={tone}
.csparam off1_s={off1_t}
.csparam on1_s={on1_t}
.csparam off2_s={off2_t}
.csparam on2_s={on2_t}
.csparam stop_s={stop_t}

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Vgain gain_drive 0 0
Rgain gain_drive gain_lo 1k

* pd high twice
Vpd pd_drive 0 pwl(0 0 {off1_t} 0 {off1_t+100p} {vdd} {on1_t} {vdd} {on1_t+100p} 0
+ {off2_t} 0 {off2_t+100p} {vdd} {on2_t} {vdd} {on2_t+100p} 0)
Rpd pd_drive pd 1k

* 50 ohm tone source at -22 dBm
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
wrdata pd_toggle.txt v(src) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid) v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn) v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn) v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is) v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os) v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
echo "tone_hz = $&tone_hz" > pd_toggle_setup.txt
echo "off1_s = $&off1_s" >> pd_toggle_setup.txt
echo "on1_s = $&on1_s" >> pd_toggle_setup.txt
echo "off2_s = $&off2_s" >> pd_toggle_setup.txt
echo "on2_s = $&on2_s" >> pd_toggle_setup.txt
echo "stop_s = $&stop_s" >> pd_toggle_setup.txt
.endc

.end
