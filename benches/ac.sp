* Lunba ac

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param gain_lo_level = 0

* drive the port, supply and mode pin
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Vsupply supply 0 {vdd}
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

Xfix rfin outp outn gain_lo pd supply lunba_fixture

* 5 MHz steps, so points 20, 30 and 40 are 2.40, 2.45 and 2.50 GHz
* The loaded tank's band is some 270 MHz wide, and at tt 1 MHz steps gave the
* same gain and imbalance figures.
.ac lin 61 2.3g 2.6g

.control
set num_threads=1
save outp outn xfix.vss
set wr_singlescale
set wr_vecnames

* define the gain and the imbalance of each output against the chip's vss
* The mixer's switches share that vss, so the bench ground's bounce is left out.
define gain_of(p, n) db(p - n) - db(0.5)
define phase_error_of(p, n, g) abs(180/pi*ph(-(p - g)/(n - g)))
define amplitude_error_of(p, n, g) abs(db((p - g)/(n - g)))

* measure high gain
run
let gain = gain_of(v(outp), v(outn))
let phase_error = phase_error_of(v(outp), v(outn), v(xfix.vss))
let amplitude_error = amplitude_error_of(v(outp), v(outn), v(xfix.vss))
let gain_min_db = vecmin(gain[20,40])
let gain_2g45_db = gain[30]
let gain_peak_ghz = vecmax(real(frequency)*(gain ge vecmax(gain)))/1e9
let phase_hg = vecmax(phase_error[20,40])
let amplitude_hg = vecmax(amplitude_error[20,40])
wrdata ac_hg.txt gain phase_error

* switch to low gain and measure again
alterparam gain_lo_level = 1
reset
run
let gain = gain_of(v(outp), v(outn))
let phase_error = phase_error_of(v(outp), v(outn), v(xfix.vss))
let amplitude_error = amplitude_error_of(v(outp), v(outn), v(xfix.vss))
let gain_lg_db = gain[30]
let phase_imbalance_lg_deg = vecmax(phase_error[20,40])
let amplitude_lg = vecmax(amplitude_error[20,40])
wrdata ac_lg.txt gain phase_error

* combine both modes
let gain_min_db = ac1.gain_min_db
let gain_2g45_db = ac1.gain_2g45_db
let gain_peak_ghz = ac1.gain_peak_ghz
let gain_step_db = gain_2g45_db - gain_lg_db
let phase_imbalance_max_deg = max(ac1.phase_hg, phase_imbalance_lg_deg)
let amplitude_imbalance_max_db = max(ac1.amplitude_hg, amplitude_lg)
echo "gain_min_db = $&gain_min_db"
echo "gain_2g45_db = $&gain_2g45_db"
echo "gain_lg_db = $&gain_lg_db"
echo "gain_step_db = $&gain_step_db"
echo "phase_imbalance_max_deg = $&phase_imbalance_max_deg"
echo "phase_imbalance_lg_deg = $&phase_imbalance_lg_deg"
echo "amplitude_imbalance_max_db = $&amplitude_imbalance_max_db"
echo "gain_peak_ghz = $&gain_peak_ghz"
.endc

.end
