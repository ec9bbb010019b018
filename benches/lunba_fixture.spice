* Lunba bench fixture

* supply and ground through bond wires, reference current, mixer load
.subckt lunba_fixture rfin outp outn gain_lo supply lvdd=1n lvss=1n
Lvdd supply vdd_wire {lvdd}
Rvdd vdd_wire vdd 0.2
Lvss 0 vss_wire {lvss}
Rvss vss_wire vss 0.2
Xdut rfin outp outn ibias gain_lo vdd vss lunba_lna
Xload outp outn vss mixer_quad

* The 100 uA reference is ideal once the supply is up. It follows a supply
* ramp, as the chip's own reference does, so that power-up is not flattered.
Bref 0 ibias i = 100u * min(max(v(supply) / {vdd}, 0), 1)
.ends lunba_fixture
