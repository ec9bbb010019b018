* Lunba wake-up from the pd edge

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* The run starts from the settled off state, pd falls after 10 ns, and the
* gain settles for up to 0.5 us before a 200 ns window gives its final value.
* A slower wake-up is refused as not settled, so the row fails rather than
* passes.
.param tone=2.45g period={1/tone}
.param edge_t={25*period} stop_t={edge_t+0.7u}
.param emf={sqrt(0.4*pow(10, -40/10))}
.csparam tone_hz={tone}
.csparam edge_s={edge_t}
.csparam stop_s={stop_t}

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Vgain gain_drive 0 0
Rgain gain_drive gain_lo 1k

* pd driver, falling at the edge
Vpd pd_drive 0 pwl(0 {vdd} {edge_t} {vdd} {edge_t+100p} 0)
Rpd pd_drive pd 1k

* 50 ohm tone source at -40 dBm
Vtone src 0 sin(0 {emf} {tone})
Rsource src rfin 50

* The envelope is judged against its own final value, so trapezoidal steps at
* the default tolerance serve. Gear steps at that tolerance damp the tank and
* read the gain 5 dB low. Trapezoidal steps warp the tank's resonance, so
* 40 ps read the settled gain up to 1.9 dB off the tran bench and 25 ps
* within 0.7 dB.
.option method=trap

.control
set num_threads=1
save v(src) v(outp) v(outn) v(xfix.ibias)

tran 25p $&stop_s 0 25p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(src) v(outp) v(outn) v(xfix.ibias)
echo "tone_hz = $&tone_hz" > wakeup_setup.txt
echo "edge_s = $&edge_s" >> wakeup_setup.txt
echo "stop_s = $&stop_s" >> wakeup_setup.txt
.endc

.end
