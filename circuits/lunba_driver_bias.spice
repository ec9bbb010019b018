* lunba_driver_bias

.subckt lunba_driver_bias nbt cg vdd vss pd

* pull pd low so that a floating pin leaves the driver on
* About 10 Mohm at 27 C, so the pin driven high draws about 0.12 uA at 1.2 V.
XRpull pd vss vss rhigh w=0.5u l=200u b=15

* clamp nbt to vss while pd is high
* 10 um sinks the whole 100 uA reference at a few millivolts, far below M1's
* threshold. The gate resistor keeps the pin's edge off nbt.
XRclamp pd pdc vss rppd w=0.5u l=19u
XMclamp nbt pdc vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* drive the cascode line from pd
* The pMOS holds cg at vdd while the driver is on and the nMOS pulls it to
* vss while pd is high. The cascode gates hang on cg through 9.8 kohm, so
* only their leakage flows and small devices do.
XMcgon cg pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcgoff cg pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* decouple the cascode line
XCcg cg vss cap_cmim w=40u l=40u

* decouple the replica node
* 4.8 pF, the common-mode ground of the gate bias resistors.
XCnbt nbt vss cap_cmim w=80u l=40u

* decouple the supply
* 8 x 4.8 pF direct carry the drains' second-harmonic common-mode current,
* which returns through the balun's centre tap.
XCdd1 vdd vss cap_cmim w=80u l=40u
XCdd2 vdd vss cap_cmim w=80u l=40u
XCdd3 vdd vss cap_cmim w=80u l=40u
XCdd4 vdd vss cap_cmim w=80u l=40u
XCdd5 vdd vss cap_cmim w=80u l=40u
XCdd6 vdd vss cap_cmim w=80u l=40u
XCdd7 vdd vss cap_cmim w=80u l=40u
XCdd8 vdd vss cap_cmim w=80u l=40u

* damp the bond-wire resonance
* 4 x 4.8 pF, each through about 155 ohm, as in the LNA's bias block.
XCdamp1 vdd damp1 cap_cmim w=80u l=40u
XRdamp1 damp1 vss vss rppd w=2.12u l=1u
XCdamp2 vdd damp2 cap_cmim w=80u l=40u
XRdamp2 damp2 vss vss rppd w=2.12u l=1u
XCdamp3 vdd damp3 cap_cmim w=80u l=40u
XRdamp3 damp3 vss vss rppd w=2.12u l=1u
XCdamp4 vdd damp4 cap_cmim w=80u l=40u
XRdamp4 damp4 vss vss rppd w=2.12u l=1u

.ends lunba_driver_bias
