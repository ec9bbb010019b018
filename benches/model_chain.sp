* Lunba model check: whole front end

* The transistor front end in the bench fixture, as in the ac and noise
* benches, for the gain that the model is compared with, and its noise figure,
* output imbalance and pd-high gain and match as check figures beside the
* model's.

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param gain_lo_level=0 pd_level=0

* noiseless 50 ohm port, supply and mode pin
* The source noise is added at 290 K when the figure is computed.
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Vsupply supply 0 {vdd}
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k

* pd driver, low until the last run
Vpd pd_drive 0 {pd_level*vdd}
Rpd pd_drive pd 1k
Xfix rfin outp outn gain_lo pd supply lunba_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain over the band in each mode, 10 MHz steps
ac lin 11 2.40g 2.50g
wrdata chain_hg.txt v(outp) v(outn) v(xfix.vss)
noise v(outp,outn) vsrc lin 11 2.40g 2.50g
setplot noise1
wrdata chain_noise.txt inoise_spectrum
alterparam gain_lo_level=1
reset
ac lin 11 2.40g 2.50g
wrdata chain_lg.txt v(outp) v(outn) v(xfix.vss)

* gain and port voltage with pd high and gain_lo low
alterparam gain_lo_level=0
alterparam pd_level=1
reset
ac lin 11 2.40g 2.50g
wrdata chain_off.txt v(rfin) v(outp) v(outn)
.endc

.end
