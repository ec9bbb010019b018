* Lunba S-parameters and stability

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* Both port sets stay in the circuit and are switched by their series links, because ngspice
* cannot remove a port between analyses. An open link (1 Gohm) leaves its port isolated.
.param link_two=1m link_four=1g gain_level=0
.param lvdd=1n lvss=1n
.param input_link=1m input_short=1g input_wire=1p

* supply and device
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo supply lunba_fixture lvdd={lvdd} lvss={lvss}

* gain_lo driver
Vgain gain_drive 0 {gain_level*vdd}
Rgain gain_drive gain_lo 1k

* input port behind an optional bond wire, series resistance, open or short
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Lport1 port1 port1_wire {input_wire}
Rlink1 port1_wire rfin {input_link}
Rshort1 rfin 0 {input_short}

* floating differential output port
Rlink2 outp diff_link {link_two}
Vport2 diff_link outn dc 0 ac 1 portnum 2 z0 100

* single-ended ports at the gates and outputs, blocked for DC
Cblock3 xfix.xdut.gp gp_block 1u
Rlink3 gp_block gp_port {link_four}
Vport3 gp_port 0 dc 0 ac 1 portnum 3 z0 50
Cblock4 xfix.xdut.gn gn_block 1u
Rlink4 gn_block gn_port {link_four}
Vport4 gn_port 0 dc 0 ac 1 portnum 4 z0 50
Cblock5 outp outp_block 1u
Rlink5 outp_block outp_port {link_four}
Vport5 outp_port 0 dc 0 ac 1 portnum 5 z0 50
Cblock6 outn outn_block 1u
Rlink6 outn_block outn_port {link_four}
Vport6 outn_port 0 dc 0 ac 1 portnum 6 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sparams = ( S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 )

* supply and ground wire pairs, one case each
compose vdd_wires values 0.5n 1n 1.5n 2n 2n 1n 2n 0.5n
compose vss_wires values 0.5n 1n 1.5n 2n 1n 2n 0.5n 2n

* high gain, then low gain
let level = 0
foreach mode hg lg
  alterparam gain_level=$&level

  * two-port: wide sweep and the band
  alterparam link_two=1m
  alterparam link_four=1g
  reset
  sp dec 40 0.1g 10g
  wrdata sp2_{$mode}.txt $sparams
  sp lin 11 2.40g 2.50g
  wrdata s11_{$mode}.txt $sparams

  * four-port at the gates and outputs, equal and unequal supply and ground wires
  alterparam link_two=1g
  alterparam link_four=1m
  foreach case 0 1 2 3 4 5 6 7
    let wire = vdd_wires[$case]
    alterparam lvdd=$&wire
    let wire = vss_wires[$case]
    alterparam lvss=$&wire
    reset
    sp dec 40 0.1g 40g
    wrdata sp4_{$mode}_wires_{$case}.txt $sparams
  end
  alterparam lvdd=1n
  alterparam lvss=1n

  * four-port with the input port open, shorted, behind 1 nH and at 300 ohm
  alterparam input_link=1g
  reset
  sp dec 40 0.1g 40g
  wrdata sp4_{$mode}_input_open.txt $sparams
  alterparam input_link=1m
  alterparam input_short=1m
  reset
  sp dec 40 0.1g 40g
  wrdata sp4_{$mode}_input_short.txt $sparams
  alterparam input_short=1g
  alterparam input_wire=1n
  reset
  sp dec 40 0.1g 40g
  wrdata sp4_{$mode}_input_wire.txt $sparams
  alterparam input_wire=1p
  alterparam input_link=250
  reset
  sp dec 40 0.1g 40g
  wrdata sp4_{$mode}_input_r300.txt $sparams
  alterparam input_link=1m
  let level = level + 1
end
.endc

.end
