* Lunba current with pd high

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* supply, idle input and both pins driven high
* The fixture's reference flows from the bench ground into the clamp, so it
* is left out of every current below.
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Rsource rfin 0 50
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
.endc

.end
