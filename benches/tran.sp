* Lunba large-signal transient

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* events on whole periods of the tone, so both tone sources stay in phase
* Each level holds 20 periods for the tank to ring down (loaded Q up to 9),
* then the two 10-period gain windows.
.param tone=2.45g period={1/tone}
.param kick_t=0.3n
.param level_t={40*period}
.param tone_t={20*period} step_t={tone_t+level_t} toggle_t={step_t+level_t} stop_t={toggle_t+12n}

* EMF amplitude of the available power (8 x 50 ohm x P)
.param emf_small={sqrt(0.4*pow(10, -40/10))}
.param emf_large={sqrt(0.4*pow(10, -22/10))}

.csparam tone_hz={tone}
.csparam kick_s={kick_t}
.csparam tone_s={tone_t}
.csparam step_s={step_t}
.csparam toggle_s={toggle_t}
.csparam stop_s={stop_t}

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture

* 50 ohm tone source, -40 dBm then -22 dBm
Vsmall src tone_mid sin(0 {emf_small} {tone} {tone_t})
Vlarge tone_mid 0 sin(0 {emf_large-emf_small} {tone} {step_t})
Rsource src rfin 50

* common-mode kick of 50 fC into each output
Ikickp 0 outp pulse(0 500u {kick_t} 50p 50p 50p)
Ikickn 0 outn pulse(0 500u {kick_t} 50p 50p 50p)

* gain_lo driver, high to low gain
Vgain gain_drive 0 pulse(0 {vdd} {toggle_t} 100p 100p 1 2)
Rgain gain_drive gain_lo 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(src) v(outp) v(outn)

* Hold the step at 5 ps (T/80), because 10 ps read the gain 0.1 dB high.
tran 5p $&stop_s 0 5p

* hand the waveforms to lunba.measure
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(src) v(outp) v(outn)
echo "tone_hz = $&tone_hz" > tran_setup.txt
echo "kick_s = $&kick_s" >> tran_setup.txt
echo "tone_s = $&tone_s" >> tran_setup.txt
echo "step_s = $&step_s" >> tran_setup.txt
echo "toggle_s = $&toggle_s" >> tran_setup.txt
.endc

.end
