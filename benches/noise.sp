* Lunba noise

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* drive the port from a noiseless 50 ohm source
* The source noise is added at 290 K when the figure is computed, because
* ngspice would heat the source resistor to the circuit temperature.
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Vsupply supply 0 {vdd}
Vmode mode 0 0
Rmode mode gain_lo 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

Xfix rfin outp outn gain_lo pd supply lunba_fixture

.noise v(outp,outn) Vsrc lin 11 2.4g 2.5g

.control
set num_threads=1
run
setplot noise1

* refer the noise figure to a 50 ohm source at 290 K
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_density)
let nf_max = vecmax(nf)
let nf_2g45 = nf[5]
set wr_singlescale
set wr_vecnames
wrdata noise_nf.txt nf
echo "nf_max_db = $&nf_max"
echo "nf_2g45_db = $&nf_2g45"
.endc

.end
