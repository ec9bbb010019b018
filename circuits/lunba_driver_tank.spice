* lunba_driver_tank

.subckt lunba_driver_tank dp dn vss

* tune the primary near 2.45 GHz at tt
* 0.63 pF across the drains, beside the trap's 0.26 pF at 2.45 GHz, the
* cascodes' drains and dividers and the balun's own capacitance.
XCtune dp dn cap_cmim w=20.5u l=20.5u

* short the drains' third harmonic
* 2 x 0.47 pF in series with lunba_ltrap (2.0 nH and Q 30 at 7.35 GHz).
* Clipping at the drains set the third harmonic at the 1 dB compression
* point, -24 dBc at tt, and neither the balun nor a shunt capacitor at rfout
* filters it. The trap takes it to -37 dBc and costs no gain or match.
XCtrapp dp trapp cap_cmim w=17.6u l=17.6u
Xltrap trapp trapn trapct vss lunba_ltrap
XCtrapn trapn dn cap_cmim w=17.6u l=17.6u

* damp the drains for S22
* 2 x 108 ohm in series, bodies on the substrate. The divider cascodes' own
* output conductance does part of the work, so 217 ohm differential holds S22
* under -12 dB with the capacitors 10 % off, and 175 ohm would cost 0.6 dB
* of gain.
XRdampp dp dmid vss rppd w=4u l=1.4u
XRdampn dmid dn vss rppd w=4u l=1.4u

.ends lunba_driver_tank
