* lunba_lna_routes

* The wires between the blocks hold no device. Their drawing in
* build/layout/lunba_lna_routes.gds is extracted for capacitance, and every
* bench simulates that extraction in this cell's place.
.subckt lunba_lna_routes rfin gp gn sp sn outp outn ibias gain_lo pd nr ct tail cg vdd vss
.ends lunba_lna_routes
