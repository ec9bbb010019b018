* Lunba driver bench fixture

* supply through its bond wire, reference current
* The ground is taken at the die, so rfout's load returns to vss with no
* wire in its path. The supply wire is the LNA's 1 nH.
.subckt lunba_driver_fixture inp inn rfout pd supply lvdd=1n
Lvdd supply vdd_wire {lvdd}
Rvdd vdd_wire vdd 0.2
Xdut inp inn rfout ibias_tx pd vdd 0 lunba_driver

* The 100 uA reference follows a supply ramp, as the chip's own does.
Bref 0 ibias_tx i = 100u * min(max(v(supply) / {vdd}, 0), 1)
.ends lunba_driver_fixture
