* Lunba shut-down from the pd edge

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* events on whole periods of the tone
* The tank settles for 20 periods, the on amplitude is read over the next 20,
* then pd rises and the run goes on for 100 ns. A shut-down slower than about
* 80 ns leaves the outputs above the threshold at the end, which the
* measurement refuses, so the row fails rather than passes.
.param tone=2.45g period={1/tone}
.param edge_t={40*period} stop_t={edge_t+100n}
.param emf={sqrt(0.4*pow(10, -40/10))}
.csparam tone_hz={tone}
.csparam edge_s={edge_t}
.csparam stop_s={stop_t}

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Vgain gain_drive 0 0
Rgain gain_drive gain_lo 1k

* pd driver, rising at the edge
Vpd pd_drive 0 pwl(0 0 {edge_t} 0 {edge_t+100p} {vdd})
Rpd pd_drive pd 1k

* 50 ohm tone source at -40 dBm
Vtone src 0 sin(0 {emf} {tone})
Rsource src rfin 50

* The envelope is judged against its own on value, so trapezoidal steps at the
* default tolerance serve, at a fifth of the time.
.option method=trap

.control
set num_threads=1
save v(src) v(outp) v(outn)

tran 20p $&stop_s 0 20p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata shutdown.txt v(src) v(outp) v(outn)
echo "tone_hz = $&tone_hz" > shutdown_setup.txt
echo "edge_s = $&edge_s" >> shutdown_setup.txt
echo "stop_s = $&stop_s" >> shutdown_setup.txt
.endc

.end
