* lunba_attenuator

.subckt lunba_attenuator gp gn outp outn gain_lo pd vss

* pull gain_lo low so that a floating pin selects high gain
* About 8.6 Mohm at 27 C, as the pd pin's, so that both pins driven high draw
* under 0.6 uA at every corner. The rhigh of 16 segments of 200 um is drawn
* as two equal halves in series, one above and one below the arms.
XRpull1 gain_lo pull vss rhigh w=0.5u l=200u b=7
XRpull2 pull vss vss rhigh w=0.5u l=200u b=7

* feed both switch gates
* 9.8 kohm to isolate the gates from the pin at RF.
XRgate gain_lo sw vss rppd w=0.5u l=19u

* feed the off switches' gates from pd
* 9.8 kohm, as the mode switches' feed.
XRgatepd pd swpd vss rppd w=0.5u l=19u

* shunt the gates, 3.8 dB at tt with S11 still below -12 dB
* 3 pF couplers (22 ohm at 2.45 GHz), 2 x 50 ohm and a 60 um switch (10 ohm).
* Each switch is drawn as 15 um single-finger segments along the block's
* axis, drain above and source below, so that each arm is its own mirror
* image. Each coupler's top plate is on the port side.
XCip gp ip cap_cmim w=45u l=45u
XRip ip id vss rppd w=4u l=0.5u
XMi id sw is vss sg13_lv_nmos w=15u l=0.13u ng=1 m=4

* close the input arm while pd is high, whatever gain_lo is
* Half the arm's switch. The core is off, so the arm only has to damp the
* gates against what the transmitter leaks into rfin, and a smaller switch
* loads the high-gain path less.
XMipd id swpd is vss sg13_lv_nmos w=15u l=0.13u ng=1 m=2
XRin is in vss rppd w=4u l=0.5u
XCin gn in cap_cmim w=45u l=45u

* shunt the tank for the rest of the step
* 3 pF couplers, 2 x 33 ohm and the same 60 um switch, 12.5 dB alone at tt.
* The step is smallest with slow devices hot and fast resistors and
* capacitors (13.3 dB), where the tank peaks above the band. 2 x 50 ohm
* left 11.95 dB there.
XCop outp op cap_cmim w=45u l=45u
XRop op od vss rppd w=6u l=0.5u
XMo od sw os vss sg13_lv_nmos w=15u l=0.13u ng=1 m=4

* close the output arm while pd is high
* The same half-size switch damps the tank that the mixer's gates see.
XMopd od swpd os vss sg13_lv_nmos w=15u l=0.13u ng=1 m=2
XRon os on vss rppd w=6u l=0.5u
XCon outn on cap_cmim w=45u l=45u

* hold the switch channels at vss
* 33 kohm each. The couplers block DC, so a closed switch sees the full supply
* as Vgs.
XRhid id vss vss rhigh w=0.5u l=10u
XRhis is vss vss rhigh w=0.5u l=10u
XRhod od vss vss rhigh w=0.5u l=10u
XRhos os vss vss rhigh w=0.5u l=10u

.ends lunba_attenuator
