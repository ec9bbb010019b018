* Lunba device voltages at the largest safe input

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* events on whole periods of the tone, so both sources stay in phase
.param tone=2.45g period={1/tone}
.param toggle_t={16*period} stress_t={24*period} stop_t={40*period}

* input level held in each gain mode
* The ratings are 1.65 V on any gate to channel and drain to source voltage
* (SG13G2 Process Specification Rev. 1.2, section 2.1, which puts BVDSS at
* 2.0 V or more) and 0.5 V forward on any junction, where the kit's model
* passes 0.12 uA in a 60 um switch at 85 C.
* In high gain the off attenuator switch's channel reaches 0.5 V below vss at
* -9 dBm with 1 mV to spare at ss_cold, so the bench holds -10 dBm. Low gain
* stays within the ratings up to +13 dBm at tt and ff_cold, but above about
* +11 dBm the RF card needs ten times the time points, so the bench holds
* +9 dBm.
.param hg_dbm=-10 lg_dbm=9

* EMF amplitude of the available power (8 x 50 ohm x P)
.param emf_hg={sqrt(0.4*pow(10, hg_dbm/10))}
.param emf_lg={sqrt(0.4*pow(10, lg_dbm/10))}

.csparam tone_hz={tone}
.csparam toggle_s={toggle_t}
.csparam stress_s={stress_t}
.csparam stop_s={stop_t}

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture

* 50 ohm tone source, high-gain level, then the low-gain level
Vhigh src tone_mid sin(0 {emf_hg} {tone})
Vlow tone_mid 0 sin(0 {emf_lg-emf_hg} {tone} {stress_t})
Rsource src rfin 50

* gain_lo driver, high to low gain
Vgain gain_drive 0 pulse(0 {vdd} {toggle_t} 100p 100p 1 2)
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

* A 10 ps step (T/40) leaves the peaks within 0.3 %.
tran 10p $&stop_s 0 10p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata tran_stress.txt v(src) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid) v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn) v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn) v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is) v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os) v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
echo "tone_hz = $&tone_hz" > tran_stress_setup.txt
echo "toggle_s = $&toggle_s" >> tran_stress_setup.txt
echo "stress_s = $&stress_s" >> tran_stress_setup.txt
echo "stop_s = $&stop_s" >> tran_stress_setup.txt
.endc

.end
