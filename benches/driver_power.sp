* Lunba driver large-signal level

* one level and its load, written by lunba.driver
.include circuits/lunba_driver.spice
.include benches/driver_fixture.spice
.include driver_level.spice

* supply, pd held low
Vsupply supply 0 {vdd}
Xfix inp inn rfout pd supply lunba_driver_fixture
Vpd pd 0 0

* 100 ohm differential source, each half 50 ohm and antiphase
Vsourcep sourcep 0 sin(0 {emf} {tone})
Vsourcen sourcen 0 sin(0 {-emf} {tone})
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50

.option reltol=1e-4
.csparam tran_step={step}
.csparam tran_stop={stop}

.control
set num_threads=1
tran $&tran_step $&tran_stop 0 $&tran_step

* hand the output, supply current and the rated devices' nodes to lunba.driver
set wr_singlescale
set wr_vecnames
wrdata driver_wave.txt v(rfout) i(vsupply) v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.dp) v(xfix.xdut.dn) v(xfix.xdut.xcore.sp) v(xfix.xdut.xcore.sn) v(xfix.xdut.xcore.g2p) v(xfix.xdut.xcore.g2n) v(xfix.xdut.cg)
.endc

.end
