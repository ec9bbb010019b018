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

Xfix rfin outp outn gain_lo supply lunba_fixture

.ac lin 301 2.3g 2.6g

.control
set num_threads=1
save outp outn xfix.vss

* measure high gain
* The outputs are taken against the chip's vss, which the mixer's switches share.
run
let gain = db(v(outp) - v(outn)) - db(0.5)
let phase_error = 180/pi*ph(-(v(outp) - v(xfix.vss))/(v(outn) - v(xfix.vss)))
let phase_error_abs = abs(phase_error)
let amplitude_error = abs(db((v(outp) - v(xfix.vss))/(v(outn) - v(xfix.vss))))
meas ac gain_min MIN gain from=2.4g to=2.5g
meas ac gain_2g45 FIND gain AT=2.45g
meas ac gain_peak MAX_AT gain from=2.3g to=2.6g
meas ac phase_hg MAX phase_error_abs from=2.4g to=2.5g
meas ac amplitude_hg MAX amplitude_error from=2.4g to=2.5g

* switch to low gain and measure again
alterparam gain_lo_level = 1
reset
run
let gain = db(v(outp) - v(outn)) - db(0.5)
let phase_error = 180/pi*ph(-(v(outp) - v(xfix.vss))/(v(outn) - v(xfix.vss)))
let phase_error_abs = abs(phase_error)
let amplitude_error = abs(db((v(outp) - v(xfix.vss))/(v(outn) - v(xfix.vss))))
meas ac gain_lg FIND gain AT=2.45g
meas ac phase_lg MAX phase_error_abs from=2.4g to=2.5g
meas ac amplitude_lg MAX amplitude_error from=2.4g to=2.5g

* combine both modes
let gain_step = ac1.gain_2g45 - gain_lg
let phase_max = max(ac1.phase_hg, phase_lg)
let amplitude_max = max(ac1.amplitude_hg, amplitude_lg)
let gain_peak_ghz = ac1.gain_peak/1e9
let gain_min_hg = ac1.gain_min
let gain_2g45_hg = ac1.gain_2g45
echo "gain_min_db = $&gain_min_hg"
echo "gain_2g45_db = $&gain_2g45_hg"
echo "gain_lg_db = $&gain_lg"
echo "gain_step_db = $&gain_step"
echo "phase_imbalance_max_deg = $&phase_max"
echo "phase_imbalance_lg_deg = $&phase_lg"
echo "amplitude_imbalance_max_db = $&amplitude_max"
echo "gain_peak_ghz = $&gain_peak_ghz"
.endc

.end
