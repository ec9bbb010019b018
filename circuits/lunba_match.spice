* lunba_match

.subckt lunba_match gp gn sp sn

* extend Cgs to resonate the gate loop
* 1.0 pF a side, set by the balun's source reactance of about 23 ohm a side.
XCexp gp sp cap_cmim w=26u l=26u
XCexn gn sn cap_cmim w=26u l=26u

.ends lunba_match
