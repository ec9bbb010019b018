* Lunba transient through an input bond wire and with the input open

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param tone=2.45g period={1/tone}

* 20 periods for the tank to ring down (loaded Q up to 9), then two 10-period gain windows
.param stop_t={40*period}

* EMF amplitude of -40 dBm available (8 x 50 ohm x P)
.param emf_small={sqrt(0.4*pow(10, -40/10))}

* kick of the open-input case, and the series link that opens the input
.param kick_t=0.3n open_t=8n kick_level=0 source_link=50
.csparam kick_s={kick_t}
.csparam open_stop_s={open_t}

.csparam tone_hz={tone}
.csparam stop_s={stop_t}

* supply and device in high gain
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Rgain gain_lo 0 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* 50 ohm tone source through a 1 nH bond wire
Vsmall src 0 sin(0 {emf_small} {tone})
Rsource src pad {source_link}
Lbond pad rfin 1n

* common-mode kick of 25 fC into each gate and output
Ikickgp 0 xfix.xdut.gp pulse(0 {kick_level} {kick_t} 20p 20p 30p)
Ikickgn 0 xfix.xdut.gn pulse(0 {kick_level} {kick_t} 20p 20p 30p)
Ikickp 0 outp pulse(0 {kick_level} {kick_t} 20p 20p 30p)
Ikickn 0 outn pulse(0 {kick_level} {kick_t} 20p 20p 30p)

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(outp) v(outn) v(xfix.vss)

* Hold the step at 5 ps (T/80), as in the tran bench.
tran 5p $&stop_s 0 5p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata tran_wire.txt v(src) v(outp) v(outn)
echo "tone_hz = $&tone_hz" > tran_wire_setup.txt
echo "tone_s = 0" >> tran_wire_setup.txt
echo "stop_s = $&stop_s" >> tran_wire_setup.txt
echo "kick_s = $&kick_s" >> tran_wire_setup.txt
echo "open_stop_s = $&open_stop_s" >> tran_wire_setup.txt

* open the input and kick the common mode
alterparam source_link=1g
alterparam kick_level=500u
reset
tran 5p $&open_stop_s 0 5p
wrdata tran_open.txt v(outp) v(outn) v(xfix.vss)
.endc

.end
