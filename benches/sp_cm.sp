* Lunba common-mode stability with mismatch

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

.param gain_level=0 pd_level=0

.include benches/sp_ports.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sparams = ( S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_4_7 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_5_7 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 S_6_7 S_7_1 S_7_2 S_7_3 S_7_4 S_7_5 S_7_6 S_7_7 )

* high gain, then low gain: the wide sweep alone, at 20 points a decade
let level = 0
foreach mode hg lg
  alterparam gain_level=$&level
  reset
  sp dec 20 0.1g 40g
  wrdata sp7_{$mode}_wide.txt $sparams
  let level = level + 1
end
.endc

.end
