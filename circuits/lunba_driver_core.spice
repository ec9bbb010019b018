* lunba_driver_core

.subckt lunba_driver_core gp gn dp dn nbt cg vdd vss

* split each input device into eight 30 um instances
* 240 um a side in 6 um fingers, 4.2 mA a side idle at tt, 33 mA from the
* supply at the 1 dB compression point. Every rfmode=1 instance carries
* 40 ohm of gate resistance, so eight of them leave 5 ohm a side.
XM1p1 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p2 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p3 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p4 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p5 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p6 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p7 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1p8 sp gp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1

XM1n1 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n2 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n3 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n4 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n5 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n6 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n7 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XM1n8 sn gn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1

* stack the cascodes
* 480 um, twice M1, keeps the cascodes' Vgs small at the current peak,
* where their gates dip with the drains. A 1000 um sg13_hv cascode left M1
* 0.23 V of Vds at idle at ss_hot and compressed at +5.6 dBm at ff_cold.
XM2p dp g2p sp vss sg13_lv_nmos w=480u l=0.13u ng=80
XM2n dn g2n sn vss sg13_lv_nmos w=480u l=0.13u ng=80

* let each cascode gate follow its drain
* 0.26 pF over 1.54 pF and Cgs moves the gate by about an eighth of the
* drain swing, which shares the drain's peak between M2's channel and M1's
* gate oxide. With the gate held at vdd, M2's Vds reached 2.2 V into a 3:1
* load at ff_cold. A larger share (0.49 pF) lifts M1's drain and puts 1.74 V
* across M1's gate and drain instead. The divider also lowers the drains'
* output resistance, which holds S22 with a lighter damping resistor.
XC1p dp g2p cap_cmim w=13u l=13u
XC2p g2p vss cap_cmim w=32u l=32u
XC1n dn g2n cap_cmim w=13u l=13u
XC2n g2n vss cap_cmim w=32u l=32u

* bias the cascode gates from the cascode line
* 2.0 kohm, far above the divider's 40 ohm at 2.45 GHz, so the line only sets
* the DC level, vdd while on and vss in power-down. With 9.8 kohm the gates'
* mean drifted for about 40 periods after the drive came on, which slowed
* the output's settling at ff_cold by some 10 periods.
XRg2p cg g2p vss rppd w=0.5u l=3.6u
XRg2n cg g2n vss rppd w=0.5u l=3.6u

* mirror the reference into the pair
* One 6 um finger of M1 against 40 a side, so 100 uA sets 4.0 mA a side,
* 4.2 mA with M1's larger Vds.
XM3t nbt nbt vss vss sg13_lv_nmos w=6u l=0.13u ng=1 rfmode=1

.ends lunba_driver_core
