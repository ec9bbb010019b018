* lunba_match

.subckt lunba_match rfin prim gp gn sp sn vss

* block DC at the port
* Cin is 9.6 pF so that it vanishes at 2.45 GHz. The balun gives its best match
* with the primary driven directly, and a shunt capacitor at the port only
* raised S11 in simulation, so none is placed.
XCin rfin prim cap_cmim w=80u l=80u

* extend Cgs to resonate the gate loop
* 1.0 pF a side, set by the balun's source reactance of about 23 ohm a side.
XCexp gp sp cap_cmim w=26u l=26u
XCexn gn sn cap_cmim w=26u l=26u

.ends lunba_match
