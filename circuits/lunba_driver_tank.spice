* lunba_driver_tank

.subckt lunba_driver_tank dp dn vss

* tune the primary and short the drains' third harmonic
* 2 x 0.47 pF in series with lunba_ltrap (2.0 nH and Q 30 at 7.35 GHz). At
* 2.45 GHz the trap is 0.26 pF across the drains, which with the cascodes'
* drains and dividers tunes the 6 nH primary, so no other tuning capacitor
* is needed.
* Clipping at the drains set the third harmonic at the 1 dB compression
* point, -24 dBc at tt, and neither the balun nor a shunt capacitor at rfout
* filters it. The trap takes it to -42 dBc and costs no gain or match.
XCtrapp dp trapp cap_cmim w=17.6u l=17.6u
Xltrap trapp trapn trapct vss lunba_ltrap
XCtrapn trapn dn cap_cmim w=17.6u l=17.6u

* damp the drains for S22
* 2 x 148 ohm in series, bodies on the substrate. The divider cascodes' own
* output conductance does part of the work, so 295 ohm differential holds S22
* under -10.5 dB with the capacitors 10 % off. 217 ohm held -14 dB and cost
* 0.8 dB of gain, which ss_hot can't spare.
XRdampp dp dmid vss rppd w=4u l=2u
XRdampn dmid dn vss rppd w=4u l=2u

.ends lunba_driver_tank
