* Mixer switch quad load

* Four switch gates, two on each output. The switches' sources, drains and
* bulk sit on the same die, so they are held at 0.6 V above the chip's vss.
.subckt mixer_quad outp outn vss
XMq1 mid outp mid vss sg13_lv_nmos w=10u l=0.13u ng=5
XMq2 mid outp mid vss sg13_lv_nmos w=10u l=0.13u ng=5
XMq3 mid outn mid vss sg13_lv_nmos w=10u l=0.13u ng=5
XMq4 mid outn mid vss sg13_lv_nmos w=10u l=0.13u ng=5
Vmid mid vss 0.6
.ends mixer_quad
