* Lunba model block: output load

* The load as the core sees it: load inductor, tank, the attenuator's output
* arm, the mixer's gates and the wire loads, with the core biased and its
* gates held at AC ground. A differential current of 1 A is injected, then
* a common-mode current of 1 A split between the outputs. Only the noise of
* the load inductor, the tank and the mixer is taken from here. The last two
* runs, with pd high and no noise, give the off load.

.param gain_lo_level=0 pd_level=0

* supply, reference, bias and mode pin
Vdd vdd 0 {vdd}
Iref 0 ibias 100u
Vpd pd_drive 0 {pd_level*vdd}
Rpd pd_drive pd 1k
Xbias ibias nr ct tail cg pd vdd 0 lunba_bias
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k

* core with its gates on the centre tap
Xmatch ct ct sp sn lunba_match
Xcore ct ct sp sn outp outn ibias nr cg vdd 0 lunba_core
Xldeg sp sn tail 0 lunba_ldeg

* load
.include benches/mixer_quad.spice
Xlload outp outn vdd 0 lunba_lload
Xtank outp outn 0 lunba_tank
Xatten ct ct outp outn gain_lo pd 0 lunba_attenuator
Xmixer outp outn 0 mixer_quad

* wires between the blocks, with the pad's wire on its own
Xroutes pad ct ct sp sn outp outn ibias gain_lo pd nr ct tail cg vdd 0 lunba_lna_routes
Rpad pad 0 1g noisy=0

* differential test current into outp, out of outn
Itest outn outp dc 0 ac 1

* common-mode test current, switched on after the differential runs
Icommon_p 0 outp dc 0 ac 0
Icommon_n 0 outn dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
ac lin 3 2.44g 2.46g
wrdata load_hg.txt v(outp) v(outn)
noise v(outp,outn) itest lin 3 2.44g 2.46g 1
setplot noise1
write load_noise_hg.raw
alter @itest[acmag]=0
alter @icommon_p[acmag]=0.5
alter @icommon_n[acmag]=0.5
ac lin 3 2.44g 2.46g
wrdata load_common_hg.txt v(outp) v(outn)

* Set the test currents again after the reset, which may keep the alters.
alterparam gain_lo_level=1
reset
alter @itest[acmag]=1
alter @icommon_p[acmag]=0
alter @icommon_n[acmag]=0
ac lin 3 2.44g 2.46g
wrdata load_lg.txt v(outp) v(outn)
noise v(outp,outn) itest lin 3 2.44g 2.46g 1
setplot noise3
write load_noise_lg.raw
alter @itest[acmag]=0
alter @icommon_p[acmag]=0.5
alter @icommon_n[acmag]=0.5
ac lin 3 2.44g 2.46g
wrdata load_common_lg.txt v(outp) v(outn)

* both drives again with pd high and gain_lo low
alterparam gain_lo_level=0
alterparam pd_level=1
reset
alter @itest[acmag]=1
alter @icommon_p[acmag]=0
alter @icommon_n[acmag]=0
ac lin 3 2.44g 2.46g
wrdata load_off.txt v(outp) v(outn)
alter @itest[acmag]=0
alter @icommon_p[acmag]=0.5
alter @icommon_n[acmag]=0.5
ac lin 3 2.44g 2.46g
wrdata load_common_off.txt v(outp) v(outn)
.endc

.end
