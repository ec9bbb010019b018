* Lunba S-parameters and stability

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param gain_level=0 pd_level=0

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

* KLU solves the seven-port sweeps a sixth faster than the default solver,
* with K_cm alike to six digits at tt. It breaks .noise, so only this deck
* uses it.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sparams = ( S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_4_7 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_5_7 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 S_6_7 S_7_1 S_7_2 S_7_3 S_7_4 S_7_5 S_7_6 S_7_7 )

* high gain, then low gain: the wide sweep and the band
let level = 0
foreach mode hg lg
  alterparam gain_level=$&level
  reset
  sp dec 40 0.1g 40g
  wrdata sp7_{$mode}_wide.txt $sparams
  sp lin 11 2.40g 2.50g
  wrdata sp7_{$mode}_band.txt $sparams
  let level = level + 1
end

* power down, the band only
alterparam gain_level=0
alterparam pd_level=1
reset
sp lin 11 2.40g 2.50g
wrdata sp7_off_band.txt $sparams
.endc

.end
