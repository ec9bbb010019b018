* lunba_driver_tank

.subckt lunba_driver_tank dp dn vss

* tune the primary near 2.45 GHz at tt
* 0.87 pF across the drains, beside the cascodes' drains and dividers and
* the balun's own capacitance.
XCtune dp dn cap_cmim w=24u l=24u

* damp the drains for S22
* 2 x 108 ohm in series, bodies on the substrate. The divider cascodes' own
* output conductance does part of the work, so 217 ohm differential holds S22
* under -12 dB with the capacitors 10 % off, and 175 ohm would cost 0.6 dB
* of gain.
XRdampp dp dmid vss rppd w=4u l=1.4u
XRdampn dmid dn vss rppd w=4u l=1.4u

.ends lunba_driver_tank
