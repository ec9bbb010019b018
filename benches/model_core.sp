* Lunba model block: core transconductance

* The gates are driven by an ideal source through large couplers, first
* differentially and then in common, and biased from the centre tap through
* ideal chokes. The outputs are held at vdd, so the output currents are the
* core's own. A last operating point with pd high gives the off supply
* current and the clamped reference voltage.

.param drive_deg=180 pd_level=0

* supply, reference and bias
Vdd vdd 0 {vdd}
Iref 0 ibias 100u
Vpd pd_drive 0 {pd_level*vdd}
Rpd pd_drive pd 1k
Xbias ibias nr ct tail cg pd vdd 0 lunba_bias
Lchokep ct gp 1
Lchoken ct gn 1

* gate drive of 1 V differential, or 0.5 V common
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 {drive_deg}
Ccouplep drivep gp 1
Ccouplen driven gn 1

* core, match and degeneration as in lunba_lna
Xmatch gp gn sp sn lunba_match
Xcore gp gn sp sn outp outn ibias nr cg vdd 0 lunba_core
Xldeg sp sn tail 0 lunba_ldeg

* wires between the blocks, with the pad's wire and the mode pin's on their own
Xroutes pad gp gn sp sn outp outn ibias mode_pin pd nr ct tail cg vdd 0 lunba_lna_routes
Rpad pad 0 1g noisy=0
Rmode_pin mode_pin 0 1g noisy=0
Vop vdd outp 0
Von vdd outn 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point: supply current and reference voltage
op
let idd = -i(vdd)
let vbias = v(ibias)
echo "idd = $&idd" > core_op.txt
echo "vbias = $&vbias" >> core_op.txt

* output currents at 2.45 GHz for each drive
ac lin 3 2.44g 2.46g
wrdata core.txt v(gp) v(gn) i(vop) i(von)
alterparam drive_deg=0
reset
ac lin 3 2.44g 2.46g
wrdata core_common.txt v(gp) v(gn) i(vop) i(von)

* supply current and clamped reference with pd high
alterparam pd_level=1
reset
op
let idd_off = -i(vdd)
let vclamp = v(ibias)
echo "idd_off = $&idd_off" >> core_op.txt
echo "vclamp = $&vclamp" >> core_op.txt
.endc

.end
