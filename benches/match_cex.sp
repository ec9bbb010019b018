* Lunba match capacitance

.include circuits/lunba_match.spice

* drive one gate side at a time, sources held at ground through sensors
Xmatch gp gn sp sn lunba_match
Vgp gp 0 dc 0 ac 1
Vgn gn 0 dc 0 ac 0
Vsp sp 0 0
Vsn sn 0 0

.control
set num_threads=1
let omega = 2 * pi * 2.45e9

* read XCexp, then XCexn, from the current into each source side
* The capacitance is printed once for each side, so that the row judges both.
ac lin 1 2.45g 2.45g
let cex_p = imag(i(vsp)) / omega * 1e12
echo "cex_pf = $&cex_p"
alter vgp acmag=0
alter vgn acmag=1
ac lin 1 2.45g 2.45g
let cex_n = imag(i(vsn)) / omega * 1e12
echo "cex_pf = $&cex_n"
.endc

.end
