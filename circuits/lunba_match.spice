* lunba_match

.subckt lunba_match gp gn sp sn

* extend Cgs to resonate the gate loop
* 0.94 pF a side, set by the balun's source reactance of about 23 ohm a side
* with the drawn gate wires' 80 fF each to vss. 1.0 pF, which the estimated
* 15 fF wires needed, put the gain peak at 2.30 GHz at ss_hot. A smaller Cex
* lowers the noise figure but leaves less room in S11 for the pad's
* capacitance: 0.87 pF (24 um) held S11 with 200 fF at rfin and missed it
* with 300 fF.
XCexp gp sp cap_cmim w=25u l=25u
XCexn gn sn cap_cmim w=25u l=25u

.ends lunba_match
