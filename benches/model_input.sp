* Lunba model block: input network

* The balun and match see the core as their load, so the core, its
* degeneration and bias and the attenuator are placed as in lunba_lna, with
* the outputs held at vdd. The noise of every block here is taken as a
* differential output current into that short. A last run with pd high gives
* the off network's impedance.

.param gain_lo_level=0 pd_level=0

* noiseless port, supply, reference and mode pin
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Vdd vdd 0 {vdd}
Iref 0 ibias 100u
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k

* input network and its load, whose output currents give the imbalance
Xbalun rfin 0 gp gn ct 0 lunba_balun
Xmatch gp gn sp sn lunba_match
Vpd pd_drive 0 {pd_level*vdd}
Rpd pd_drive pd 1k
Xbias ibias nr ct tail cg pd vdd 0 lunba_bias
Xcore gp gn sp sn outp outn ibias nr cg vdd 0 lunba_core
Xldeg sp sn tail 0 lunba_ldeg
Xatten gp gn outp outn gain_lo pd 0 lunba_attenuator
Vop vdd outp 0
Von vdd outn 0

* differential output current (ip - in)/2 as a voltage
Hhalf_p half_p 0 Vop 0.5
Hdiff idiff half_p Von -0.5

* wires between the blocks, as extracted from the assembly
Xroutes rfin gp gn sp sn outp outn ibias gain_lo pd nr ct tail cg vdd 0 lunba_lna_routes

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* sweep 2.44, 2.45 and 2.46 GHz in each mode, with each source's noise
ac lin 3 2.44g 2.46g
wrdata input_hg.txt v(rfin) v(gp) v(gn) i(vop) i(von)
noise v(idiff) vsrc lin 3 2.44g 2.46g 1
setplot noise1
write input_noise_hg.raw
alterparam gain_lo_level=1
reset
ac lin 3 2.44g 2.46g
wrdata input_lg.txt v(rfin) v(gp) v(gn) i(vop) i(von)
noise v(idiff) vsrc lin 3 2.44g 2.46g 1
setplot noise3
write input_noise_lg.raw

* port voltage with pd high and gain_lo low
alterparam gain_lo_level=0
alterparam pd_level=1
reset
ac lin 3 2.44g 2.46g
wrdata input_off.txt v(rfin) v(gp) v(gn)
.endc

.end
