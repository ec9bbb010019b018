* Lunba model: small signal

* The compiled model with the parameters of this corner, driven as the
* transistor front end is in the ac and noise benches, and last with pd high.

.include model_parameters.spice

.param gain_lo_level=0 pd_level=0

* noiseless 50 ohm port, supply, reference, mode pin and pd driver
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Vdd vdd 0 {vdd}
Iref 0 ibias 100u
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k
Vpd pd_drive 0 {pd_level*vdd}
Rpd pd_drive pd 1k
Nlna rfin outp outn ibias gain_lo pd vdd 0 lunba_model

.control
pre_osdi build/model/lunba_lna.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain, port voltage and noise over the band in each mode
ac lin 11 2.40g 2.50g
wrdata model_hg.txt v(rfin) v(outp) v(outn)
noise v(outp,outn) vsrc lin 11 2.40g 2.50g
setplot noise1
wrdata model_noise_hg.txt inoise_spectrum
alterparam gain_lo_level=1
reset
ac lin 11 2.40g 2.50g
wrdata model_lg.txt v(rfin) v(outp) v(outn)
noise v(outp,outn) vsrc lin 11 2.40g 2.50g
setplot noise3
wrdata model_noise_lg.txt inoise_spectrum

* gain and port voltage with pd high and gain_lo low
alterparam gain_lo_level=0
alterparam pd_level=1
reset
ac lin 11 2.40g 2.50g
wrdata model_off.txt v(rfin) v(outp) v(outn)
.endc

.end
