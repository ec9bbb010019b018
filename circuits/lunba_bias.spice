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
* the centre-tap capacitors short. Power-up is set by the 100 uA reference
* charging the centre tap's 38 pF and the gates, about 50 pF in all, which
* settles nb 0.6 to 0.9 us after a fast supply ramp.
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
* 4 x 9.6 pF, each behind about 110 ohm, so about 27 ohm against 38 pF. The
* gates' common mode must sit on the core's own vss below the band, or the
* vss bond wire turns into negative common-mode resistance near 0.6 GHz.
* The resistors damp the resonance of the half-secondaries with the gate
* capacitance (3.8 GHz), which a bare capacitor left at K_cm 0.73 with rfin
* open and 0.93 with 0.5 nH wires.
XRct1 ct ct1 vss rppd w=3u l=1u
XCct1 ct1 vss cap_cmim w=80u l=80u
XRct2 ct ct2 vss rppd w=3u l=1u
XCct2 ct2 vss cap_cmim w=80u l=80u
XRct3 ct ct3 vss rppd w=3u l=1u
XCct3 ct3 vss cap_cmim w=80u l=80u
XRct4 ct ct4 vss rppd w=3u l=1u
XCct4 ct4 vss cap_cmim w=80u l=80u

* decouple the supply
* 3 x 9.6 pF direct, for a low-impedance return of the core's common-mode
* current in the band.
XCdd1 vdd vss cap_cmim w=80u l=80u
XCdd2 vdd vss cap_cmim w=80u l=80u
XCdd3 vdd vss cap_cmim w=80u l=80u

* damp the bond-wire resonance
* 4 x 9.6 pF, each through about 55 ohm, so about 14 ohm against 38 pF. The
* supply and ground wires resonate with the direct capacitors near 0.7 GHz,
* and undamped that resonance left the common-mode K near 0.1.
XCdamp1 vdd damp1 cap_cmim w=80u l=80u
XRdamp1 damp1 vss vss rppd w=3u l=0.5u
XCdamp2 vdd damp2 cap_cmim w=80u l=80u
XRdamp2 damp2 vss vss rppd w=3u l=0.5u
XCdamp3 vdd damp3 cap_cmim w=80u l=80u
XRdamp3 damp3 vss vss rppd w=3u l=0.5u
XCdamp4 vdd damp4 cap_cmim w=80u l=80u
XRdamp4 damp4 vss vss rppd w=3u l=0.5u

.ends lunba_bias
