* Lunba driver idle and off currents

.include circuits/lunba_driver.spice
.include benches/driver_fixture.spice

.param pd_level=0

* idle: terminated ports and no drive
Vsupply supply 0 {vdd}
Xfix inp inn rfout pd supply lunba_driver_fixture
Rsourcep inp 0 50
Rsourcen inn 0 50
Rload rfout 0 50
Vpd pd 0 {pd_level*vdd}

.control
set num_threads=1

* quiescent current with pd low
op
let idle_ma = -i(vsupply) * 1e3
print idle_ma

* supply and pd pin with pd high; the reference is left out
alterparam pd_level=1
reset
op
let off_current_ua = (-i(vsupply) - i(vpd)) * 1e6
print off_current_ua
.endc

.end
