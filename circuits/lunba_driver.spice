* lunba_driver

.subckt lunba_driver inp inn rfout ibias_tx pd vdd vss

* match and bias the gates
Xmatch inp inn gp gn ibias_tx vss lunba_driver_match
Xbias ibias_tx cg vdd vss pd lunba_driver_bias

* amplify and tune
Xcore gp gn dp dn ibias_tx cg vdd vss lunba_driver_core
Xtank dp dn vss lunba_driver_tank

* combine the drains into the pad
* The primary's centre tap takes the supply straight from vdd.
Xobalun dp dn vdd rfout vss vss lunba_obalun

* estimate the wires until the blocks are drawn
* 20 fF on each gate and drain, 10 fF on the cascode line and rfout.
Cwgp gp vss 20f
Cwgn gn vss 20f
Cwdp dp vss 20f
Cwdn dn vss 20f
Cwcg cg vss 10f
Cwout rfout vss 10f

.ends lunba_driver
