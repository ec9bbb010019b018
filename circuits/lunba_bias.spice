* lunba_bias

.subckt lunba_bias nb nr ct tail cg pd vdd vss

* pull pd low so that a floating pin leaves the LNA on
* About 8.6 Mohm at 27 C and 5.2 Mohm at 85 C with fast resistors, so the pin
* draws 0.26 uA at 1.32 V. Two 2 Mohm pull-downs on pd and gain_lo would draw
* 1.2 uA between them at 1.2 V, past the off-current row alone.
XRpull pd vss vss rhigh w=0.5u l=200u b=15

* clamp nb to vss while pd is high
* 10 um sinks the whole 100 uA reference at 6 to 7 mV, far below M1's
* threshold. The gate resistor keeps the pin's edge off nb.
XRclamp pd pdc vss rppd w=0.5u l=19u
XMclamp nb pdc vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* drive the cascode line from pd
* The pMOS holds cg at vdd while the LNA is on and the nMOS pulls it to vss
* while pd is high, so the cascodes turn off with M1 and the off stack leaks
* through two devices. Only gate current flows, so both are small, and 4 um
* charges the line's decoupling in a few ns.
XMcgon cg pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcgoff cg pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* decouple the cascode line
* 2.4 pF, 27 ohm at 2.45 GHz against the 400 ohm of the cascodes' gate
* capacitance, so the gates stay a common-mode ground in the band.
XCcg cg vss cap_cmim w=40u l=40u

* feed the gate bias to the balun centre tap
* About 2 kohm. Its noise and the replica's reach only the common mode, which
* the centre-tap capacitors short. Power-up and wake-up are set by the 100 uA
* reference charging the centre tap's 9.6 pF and the gates.
XRfeed nb ct vss rppd w=0.5u l=3.5u

* degenerate the sources' common mode
* About 7.3 ohm from the centre tap of lunba_ldeg, 66 mV at 9 mA. With the
* extracted core's low gate resistance, the sources' common mode resonated
* near 19 GHz (K_cm 0.85 with rfin open at ff_cold), and 5 ohm was the
* least that held K_cm above 1 there.
XRtail tail vss vss rppd w=45u l=1u

* lift the replica's source as much
* The same length at 1/90 of the width carries 1/90 of the current, so M3
* keeps the input devices' Vgs and the mirror ratio holds.
XRrep nr vss vss rppd w=0.5u l=1u

* decouple the centre tap through damping resistors
* 2 x 4.8 pF, each behind about 55 ohm, so 27 ohm against 9.6 pF on the
* core's own vss. The resistors hold K_cm, 1.018 at ff_cold with them cut
* to a hundredth against 1.037. A quarter of the former 38 pF keeps K_cm and
* cm_ring_open within 0.003 and 0.17 of it and halves the wake-up, because
* the reference charges this node from pd falling.
XRct1 ct ct1 vss rppd w=6u l=1u
XCct1 ct1 vss cap_cmim w=80u l=40u
XRct2 ct ct2 vss rppd w=6u l=1u
XCct2 ct2 vss cap_cmim w=80u l=40u

* decouple the supply
* 6 x 4.8 pF direct, the in-band return of the core's common-mode current
* through the load's centre tap. The phase imbalance needs them, 3.7 deg at
* ss_hot with them, 8.9 with half and 42 without. No other row does.
XCdd1 vdd vss cap_cmim w=80u l=40u
XCdd2 vdd vss cap_cmim w=80u l=40u
XCdd3 vdd vss cap_cmim w=80u l=40u
XCdd4 vdd vss cap_cmim w=80u l=40u
XCdd5 vdd vss cap_cmim w=80u l=40u
XCdd6 vdd vss cap_cmim w=80u l=40u

* damp the bond-wire resonance
* 4 x 4.8 pF, each through about 155 ohm, so 39 ohm against 19 pF. The
* supply and ground wires ring with the direct capacitors, and cm_ring_open
* reaches 0.56 at ss_hot with the resistors cut to a hundredth and 0.32
* with the networks removed, against 0.08 with these.
XCdamp1 vdd damp1 cap_cmim w=80u l=40u
XRdamp1 damp1 vss vss rppd w=2.12u l=1u
XCdamp2 vdd damp2 cap_cmim w=80u l=40u
XRdamp2 damp2 vss vss rppd w=2.12u l=1u
XCdamp3 vdd damp3 cap_cmim w=80u l=40u
XRdamp3 damp3 vss vss rppd w=2.12u l=1u
XCdamp4 vdd damp4 cap_cmim w=80u l=40u
XRdamp4 damp4 vss vss rppd w=2.12u l=1u

.ends lunba_bias
