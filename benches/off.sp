* Lunba current with pd high

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* supply, 50 ohm source and both pins driven high
* The fixture's reference flows from the bench ground into the clamp, so it
* is left out of every current below.
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain_lo 1k
Vpd pd_drive 0 {vdd}
Rpd pd_drive pd 1k

.control
set num_threads=1
op

* sum the supply and pin currents
let supply_ua = -i(vsupply) * 1e6
let pd_pin_ua = -i(vpd) * 1e6
let gain_lo_pin_ua = -i(vgain) * 1e6
let off_current_ua = supply_ua + pd_pin_ua + gain_lo_pin_ua
let nb_off_mv = v(xfix.ibias) * 1e3
let cg_off_mv = v(xfix.xdut.cg) * 1e3
echo "off_current_ua = $&off_current_ua"
echo "supply_off_ua = $&supply_ua"
echo "pd_pin_ua = $&pd_pin_ua"
echo "gain_lo_pin_ua = $&gain_lo_pin_ua"
echo "nb_off_mv = $&nb_off_mv"
echo "cg_off_mv = $&cg_off_mv"

* gain with pd high and gain_lo low, as the ac bench defines it
alter vgain dc = 0
ac lin 61 2.3g 2.6g
let gain = db(v(outp) - v(outn)) - db(0.5)
let gain_off_db = vecmax(gain[20,40])
echo "gain_off_db = $&gain_off_db"
.endc

.end
