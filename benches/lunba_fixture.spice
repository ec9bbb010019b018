* Lunba bench fixture

* supply and ground through bond wires, reference current, mixer load
.subckt lunba_fixture rfin outp outn gain_lo pd supply lvdd=1n lvss=1n cdie=1p
Lvdd supply vdd_wire {lvdd}
Rvdd vdd_wire vdd 0.2
Lvss 0 vss_wire {lvss}
Rvss vss_wire vss 0.2
Xdut rfin outp outn ibias gain_lo pd vdd vss lunba_lna

* Give the die its backside capacitance to the board. Without it, a wire or
* a high-impedance source at rfin leaves every path from the die to the bench
* ground through an inductor, and the RF card's first time steps (some 30 as)
* stop the transient at vdd_wire.
Cdie vss 0 {cdie}
Xload outp outn vss mixer_quad

* The 100 uA reference is ideal once the supply is up. It follows a supply
* ramp, as the chip's own reference does, so that power-up is not flattered.
Bref 0 ibias i = 100u * min(max(v(supply) / {vdd}, 0), 1)
.ends lunba_fixture
