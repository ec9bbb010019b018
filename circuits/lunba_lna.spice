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

* add estimated wire loads
* About 0.1 fF per um of route, for 500 um from rfin to the primary,
* 150 um to each gate, 100 um to each source and 200 um to each output.
Cw_rfin rfin vss 50f
Cw_gp gp vss 15f
Cw_gn gn vss 15f
Cw_sp sp vss 10f
Cw_sn sn vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f

.ends lunba_lna
