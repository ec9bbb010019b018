* Lunba driver S-parameters

.include circuits/lunba_driver.spice
.include benches/driver_fixture.spice

* supply, pd held low
Vsupply supply 0 {vdd}
Xfix inp inn rfout pd supply lunba_driver_fixture
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* Ports 1 and 2 form the 100 ohm differential input, port 3 is rfout.
Vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vport3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sparams = ( S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3 )

* wide sweep for K and mu, then the band in 5 MHz steps
sp dec 40 0.1g 10g
wrdata driver_sp_wide.txt $sparams
sp lin 21 2.40g 2.50g
wrdata driver_sp_band.txt $sparams
.endc

.end
