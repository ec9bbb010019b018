* Lunba attenuator arm resistance

.include circuits/lunba_attenuator.spice

* pins driven through 1 kohm, as in every bench
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain_lo 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vlevel level 0 {vdd}
Rlevel level 0 1k

* RF ports held near vss at DC only
Rgp gp 0 1g
Rgn gn 0 1g
Routp outp 0 1g
Routn outn 0 1g

* one differential test current into each arm
Iin gn gp dc 0 ac 1
Iout outn outp dc 0 ac 0

Xatten gp gn outp outn gain_lo pd 0 lunba_attenuator

.control
set num_threads=1

* switches on: gain_lo high, pd low
* One test current is on at a time, so each arm is read alone.
ac lin 1 2.45g 2.45g
let arm_in_on_ohm = real(v(gp) - v(gn))
echo "arm_in_on_ohm = $&arm_in_on_ohm"
alter iin acmag = 0
alter iout acmag = 1
ac lin 1 2.45g 2.45g
let arm_out_on_ohm = real(v(outp) - v(outn))
echo "arm_out_on_ohm = $&arm_out_on_ohm"

* switches off: both pins low
alter vgain dc = 0
ac lin 1 2.45g 2.45g
let arm_out_off_ohm = real(v(outp) - v(outn))
echo "arm_out_off_ohm = $&arm_out_off_ohm"
alter iout acmag = 0
alter iin acmag = 1
ac lin 1 2.45g 2.45g
let arm_in_off_ohm = real(v(gp) - v(gn))
echo "arm_in_off_ohm = $&arm_in_off_ohm"

* closed by pd: gain_lo low, pd high
op
let high = v(level)
alter vpd dc = $&high
ac lin 1 2.45g 2.45g
let arm_in_pd_ohm = real(v(gp) - v(gn))
echo "arm_in_pd_ohm = $&arm_in_pd_ohm"

.endc

.end
