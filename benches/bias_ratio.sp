* Lunba bias tail and replica resistors

.include circuits/lunba_bias.spice

* LNA on: pd low, the other ports held at their operating levels
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vnb nb 0 0.55
Vct ct 0 0.55
Vcg cg 0 {vdd}

* each half at 45 times the 100 uA reference, and the replica at the reference
Itail 0 tail 9m
Ireplica 0 nr 100u

Xbias nb nr ct tail cg pd vdd 0 lunba_bias

.control
set num_threads=1
op
let rtail = v(tail) / 9m
let rrep = v(nr) / 100u
let rep_ratio = rrep / rtail
echo "rtail_ohm = $&rtail"
echo "rrep_ohm = $&rrep"
echo "rep_ratio = $&rep_ratio"
.endc

.end
