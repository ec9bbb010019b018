* Lunba transient through an input bond wire

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param tone=2.45g period={1/tone}
.param stop_t={30*period}

* EMF amplitude of -40 dBm available (8 x 50 ohm x P)
.param emf_small={sqrt(0.4*pow(10, -40/10))}

.csparam tone_hz={tone}
.csparam stop_s={stop_t}

* supply and device in high gain
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo supply lunba_fixture
Rgain gain_lo 0 1k

* 50 ohm tone source through a 1 nH bond wire
Vsmall src 0 sin(0 {emf_small} {tone})
Rsource src pad 50
Lbond pad rfin 1n

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(outp) v(outn)

* Hold the step at 5 ps (T/80), as in the tran bench.
tran 5p $&stop_s 0 5p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata tran_wire.txt v(src) v(outp) v(outn)
echo "tone_hz = $&tone_hz" > tran_wire_setup.txt
echo "stop_s = $&stop_s" >> tran_wire_setup.txt
.endc

.end
