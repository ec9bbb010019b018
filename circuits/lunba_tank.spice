* lunba_tank

.subckt lunba_tank outp outn vss

* tune the load near 2.47 GHz at tt
* 1.11 pF. The capacitor corners move the peak by about 5 %, so tt sits high
* in the band and ss lands near 2.37 GHz. The drawn output wires add about
* 76 fF a side, so this is 0.08 pF under the 1.19 pF that tuned the load with
* the estimated wires.
* Drawn as two 19.2 um halves turned against each other, so each output
* carries one top plate and one bottom plate with its substrate capacitance.
XCta outp outn cap_cmim w=19.2u l=19.2u
XCtb outn outp cap_cmim w=19.2u l=19.2u

* set the load resistance
* 2 x 280 ohm in series, bodies on the substrate
XRloadp outp mid vss rppd w=4u l=4u
XRloadn mid outn vss rppd w=4u l=4u

* load the output common mode
* 2.4 pF from the resistors' midpoint, a virtual ground for the signal,
* puts 140 ohm on the outputs' common mode from the band up. Without it K_cm
* falls to -0.75 near 15 GHz at ff_cold, while a quarter of the former
* 9.6 pF leaves the lowest K_cm and its case where they were.
XCmid mid vss cap_cmim w=40u l=40u

.ends lunba_tank
