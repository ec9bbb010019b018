* Lunba core bias currents

.include circuits/lunba_core.spice

* supply, reference and bias feed
Vsupply vdd 0 pwl(0 0 100n {vdd})
Iref vdd nb pwl(0 0 100n 100u)
Rfeed_p nb gp 2k
Rfeed_n nb gn 2k

* inductor DC resistance, sources to the centre tap and drains to the supply
Rdeg_p sp tap {1.2*metal_rsh}
Rdeg_n sn tap {1.2*metal_rsh}
Vsense_p vdd load_p 0
Vsense_n vdd load_n 0
Rload_p load_p outp {1.8*metal_rsh}
Rload_n load_n outn {1.8*metal_rsh}

* lift the sources as the front end does, with the replica's resistor 90 times the tail's
Rtail tap 0 7.3
Rreplica nr 0 660

* hold the cascode line at the supply, as with the LNA on
Xcore gp gn sp sn outp outn nb nr vdd vdd 0 lunba_core

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsense_p) i(vsense_n) nb tap nr
tran 10n 2u 0 10n

* settle for 1.5 us, then average each half's current
meas tran current_p avg i(vsense_p) from=1.5u to=2u
meas tran current_n avg i(vsense_n) from=1.5u to=2u
meas tran nb_v avg v(nb) from=1.5u to=2u
meas tran tap_v avg v(tap) from=1.5u to=2u
meas tran nr_v avg v(nr) from=1.5u to=2u
let ratio_p = current_p / 100u
let ratio_n = current_n / 100u
let half_balance_pct = abs(current_p - current_n) / (current_p + current_n) * 100
let half_current_ma = (current_p + current_n) / 2 * 1000
let tap_mv = tap_v * 1000
let nr_mv = nr_v * 1000

* print the ratio once for each half, so that the row judges both
echo "half_ratio = $&ratio_p"
echo "half_ratio = $&ratio_n"
echo "half_current_ma = $&half_current_ma"
echo "half_balance_pct = $&half_balance_pct"
echo "tap_mv = $&tap_mv"
echo "nr_mv = $&nr_mv"
.endc

.end
