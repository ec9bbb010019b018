* lunba_lna

.subckt lunba_lna rfin outp outn ibias gain_lo pd vdd vss

* convert the port to differential
* The primary takes rfin directly, with no series capacitor, so the pad has a
* DC path of about 3 ohm to vss through the winding.
Xbalun rfin vss gp gn ct vss lunba_balun
Xmatch gp gn sp sn lunba_match
Xbias ibias nr ct tail cg pd vdd vss lunba_bias

* amplify and tune
Xcore gp gn sp sn outp outn ibias nr cg vdd vss lunba_core
Xldeg sp sn tail vss lunba_ldeg
Xlload outp outn vdd vss lunba_lload
Xtank outp outn vss lunba_tank
Xatten gp gn outp outn gain_lo pd vss lunba_attenuator

* wire the blocks together
Xroutes rfin gp gn sp sn outp outn ibias gain_lo pd nr ct tail cg vdd vss lunba_lna_routes

.ends lunba_lna
