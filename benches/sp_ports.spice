* Lunba seven-port fixture of the sp benches

* Put a port in series with each bond wire, so that lunba.measure can terminate
* it in each wire case's inductance. A port is 50 ohm at DC as well, so the
* fixture's wires are set to 1 H, which carries the supply current and is
* open at every swept frequency (600 Mohm at 0.1 GHz, so a 2 nH wire moves by
* 2e-9). Block DC from each wire port with 1 mF (under 2 uohm from 0.1 GHz):
* the operating point is then that of the bare fixture, which converges 20
* times faster at ff_cold than with a port across the ground wire, and 1 F
* would lose digits in the AC solve.
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture lvdd=1 lvss=1
Cblock6 xfix.vdd_wire vdd_port 1m
Vport6 supply vdd_port dc 0 ac 1 portnum 6 z0 50
Cblock7 xfix.vss_wire vss_port 1m
Vport7 0 vss_port dc 0 ac 1 portnum 7 z0 50

* gain_lo driver
Vgain gain_drive 0 {gain_level*vdd}
Rgain gain_drive gain_lo 1k

* pd driver, low until the last sweep
Vpd pd_drive 0 {pd_level*vdd}
Rpd pd_drive pd 1k

* input port, terminated afterwards as each case needs
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* Block DC at the gates and outputs with 1 uF, which is under 2 mohm from 0.1 GHz up.
Cblock2 xfix.xdut.gp gp_port 1u
Vport2 gp_port 0 dc 0 ac 1 portnum 2 z0 50
Cblock3 xfix.xdut.gn gn_port 1u
Vport3 gn_port 0 dc 0 ac 1 portnum 3 z0 50
Cblock4 outp outp_port 1u
Vport4 outp_port 0 dc 0 ac 1 portnum 4 z0 50
Cblock5 outn outn_port 1u
Vport5 outn_port 0 dc 0 ac 1 portnum 5 z0 50
