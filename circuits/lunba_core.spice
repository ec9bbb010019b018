* lunba_core

.subckt lunba_core gp gn sp sn outp outn nb nr cg vdd vss

* split each input device into ten 25 um instances
* 250 um a side in 5 um fingers, 4.4 mA a side at tt. Every rfmode=1 instance
* carries 40 ohm of gate resistance, so ten of them leave 4 ohm a side.
XM1p1 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p2 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p3 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p4 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p5 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p6 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p7 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p8 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p9 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1p10 dp gp sp vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1

XM1n1 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n2 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n3 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n4 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n5 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n6 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n7 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n8 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n9 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XM1n10 dn gn sn vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1

* stack the cascodes, gates on the cascode line
* cg sits at vdd while the LNA is on and at vss in power-down. 100 um keeps
* Vgs near 0.75 V, which leaves M1 0.32 V of Vds at ss_cold.
XM2p outp cg dp vss sg13_lv_nmos w=100u l=0.13u ng=20
XM2n outn cg dn vss sg13_lv_nmos w=100u l=0.13u ng=20

* mirror the reference into the pair
* One 5 um finger of M1 against 50 a side, so 100 uA sets 4.4 mA a side at tt.
XM3 nb nb nr vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1

.ends lunba_core
