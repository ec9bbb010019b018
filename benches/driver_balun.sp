* Output balun alone at 2.45 GHz

* Three ports as the generator's Touchstone file takes them: rfout against
* vss, both primary ends against vss, with vss, ct and the shield tied
Xobalun dp dn 0 rfout 0 0 lunba_obalun
Vport1 rfout 0 dc 0 ac 1 portnum 1 z0 50
Vport2 dp 0 dc 0 ac 1 portnum 2 z0 50
Vport3 dn 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
sp lin 3 2.35g 2.55g
set wr_vecnames
set wr_singlescale
wrdata obalun_s.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc

.end
