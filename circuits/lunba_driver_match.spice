* lunba_driver_match

.subckt lunba_driver_match inp inn gp gn nbt vss

* lift the port to the gates' level
* 0.51 pF across the port with 2 x 12.5 nH in series (each lunba_lgate at
* 2.45 GHz) steps 100 ohm differential up to about 1 kohm at each gate.
* The series coils carry the reactance, so the capacitors' corners move the
* match less than a series coupling capacitor would. A coupling capacitor
* with one coil across the gates gave the same gain and S11 of -6.5 dB with
* the capacitors 10 % low.
XCport inp inn cap_cmim w=18.3u l=18.3u

* block the mixer's DC
* 2.8 pF a side, 23 ohm at 2.45 GHz, small against the coils' 200 ohm.
XCblkp inp xp cap_cmim w=43u l=43u
XCblkn inn xn cap_cmim w=43u l=43u

* series coils, centre taps unused
Xlgatep xp gp ctp vss lunba_lgate
Xlgaten xn gn ctn vss lunba_lgate

* bias the gates from the replica
* 1.76 kohm a side, which with the devices' own input loss sets the gates'
* Q. Against 2.4 kohm it costs 0.15 dB of gain and widens S11 enough to hold
* -10 dB at both capacitor corners.
XRbiasp nbt gp vss rppd w=1u l=6.5u
XRbiasn nbt gn vss rppd w=1u l=6.5u

.ends lunba_driver_match
