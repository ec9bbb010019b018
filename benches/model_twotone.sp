* Lunba model: two-tone intercept

* Two equal tones at 2.445 and 2.455 GHz from a 50 ohm source, one run a
* level. The window is one period of the tones' common 5 MHz grid, after the
* model has settled for a whole number of periods of that grid.

.include model_parameters.spice

* mode and the EMF of each tone, written by the bench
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

Vtone1 src tone2 sin(0 {emf} {f1})
Vtone2 tone2 0 sin(0 {emf} {f2})
Rsource src rfin 50
Vdd vdd 0 {vdd}
Iref 0 ibias 100u
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Nlna rfin outp outn ibias gain_lo pd vdd 0 lunba_model

* Hold the tolerance tight and the step at 2 ps, because the products at the
* lowest level lie some 80 dB under the tones. With a 10 ps step they came
* out up to 1.4 dB high there, against 0.04 dB with 2 ps or with reltol 1e-8.
.option reltol=1e-6 vntol=1e-10

.control
pre_osdi build/model/lunba_lna.osdi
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
