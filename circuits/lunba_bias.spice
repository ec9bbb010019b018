* lunba_bias

.subckt lunba_bias nb ct vdd vss

* feed the gate bias to the balun centre tap
* About 2 kohm. Its noise and the replica's reach only the common mode, which
* the centre-tap capacitors short, and with them it sets a 75 ns power-up
* time constant.
XRfeed nb ct vss rppd w=0.5u l=3.5u

* decouple the centre tap
* 4 x 9.6 pF. The gates' common mode must sit firmly on the core's own vss
* below the band, or the vss bond wire turns into negative common-mode
* resistance at the gates near 0.6 GHz.
XCct1 ct vss cap_cmim w=80u l=80u
XCct2 ct vss cap_cmim w=80u l=80u
XCct3 ct vss cap_cmim w=80u l=80u
XCct4 ct vss cap_cmim w=80u l=80u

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
