* Lunba two-tone intercept on transistors

* The transistor front end in the bench fixture, driven by two equal tones at
* 2.445 and 2.455 GHz, one run a level, as the model's two-tone bench does.
* It takes far longer than CI allows, so make iip3-transistors runs it once.

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* mode and the EMF of each tone, written by the driver
.include twotone_level.spice

.param f1=2.445g f2=2.455g grid=5meg
.param settle_periods=20 window_periods=1 margin_periods=2
.param start={settle_periods/f1} stop_t={start+window_periods/grid}
.param save_from={start-margin_periods/f1} save_to={stop_t+margin_periods/f1}

.csparam f1_hz={f1}
.csparam f2_hz={f2}
.csparam start_s={start}
.csparam save_from_s={save_from}
.csparam save_to_s={save_to}
.csparam window_periods={window_periods}

* supply, mode pin and two tones through 50 ohm
Vsupply supply 0 {vdd}
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Vtone1 src tone2 sin(0 {emf} {f1})
Vtone2 tone2 0 sin(0 {emf} {f2})
Rsource src rfin 50

* Integrate by the trapezoidal rule, tighten the tolerance a hundredfold
* against the other benches and hold the step at 2 ps, because the products at the lowest level lie some 80 dB
* under the tones. Gear at reltol 1e-5 and a 5 ps step put them 17 dB higher
* at -35 dBm per tone than this setting does, and gear at 1e-6 13 dB higher.
* A 1 ps step stops at the first time point (timestep too small). At ss_hot
* the -30 dBm level stopped there too, on the mixer load's 0.6 V source,
* until every node was given 1 Tohm to ground (rshunt). With one device per
* drawn cell, the default abstol and vntol stopped it at tt as well, so they
* sit at 0.1 nA and 0.1 uV, still far under reltol of the branch currents and
* 37 dB under the smallest products.
.option reltol=1e-6 abstol=1e-10 vntol=1e-7 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(outp) v(outn)
tran 2p $&save_to_s $&save_from_s 2p
wrdata twotone.txt v(src) v(outp) v(outn)
echo "f1_hz = $&f1_hz" > twotone_setup.txt
echo "f2_hz = $&f2_hz" >> twotone_setup.txt
echo "start_s = $&start_s" >> twotone_setup.txt
echo "periods = $&window_periods" >> twotone_setup.txt
.endc

.end
