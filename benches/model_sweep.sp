* Lunba model check: single-tone amplitude sweep

* The transistor front end in the bench fixture, driven by a 2.45 GHz tone
* whose level rises in four steps, each held for a whole number of periods.
* The compression over the steps gives the model's cubic term.

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* mode, the EMF of each level and the hold in periods, written by the bench
.include sweep_levels.spice

.param tone=2.45g period={1/tone}
.param lead=0 hold={hold_periods*period} stop_t={lead+4*hold}

.csparam tone_hz={tone}
.csparam lead_s={lead}
.csparam hold_s={hold}
.csparam stop_s={stop_t}

* supply and mode pin
Vsupply supply 0 {vdd}
Vmode mode 0 {gain_lo_level*vdd}
Rmode mode gain_lo 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xfix rfin outp outn gain_lo pd supply lunba_fixture

* 50 ohm source whose steps start on whole periods, so the sines stay in phase
Vstep1 src step1 sin(0 {emf1} {tone} 0)
Vstep2 step1 step2 sin(0 {emf2-emf1} {tone} {lead+hold})
Vstep3 step2 step3 sin(0 {emf3-emf2} {tone} {lead+2*hold})
Vstep4 step3 0 sin(0 {emf4-emf3} {tone} {lead+3*hold})
Rsource src rfin 50

* Integrate by the trapezoidal rule with the step held at 10 ps (T/41). Gear
* damps the tanks numerically, and at 10 ps it moved the compression at -25
* and -20 dBm by 0.007 and 0.013 dB. The trapezoidal rule at 10 ps stays within
* 0.001 dB of gear at 2.5 ps, in 0.57 of the time of gear at 5 ps.
.option method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(outp) v(outn)
tran 10p $&stop_s 0 10p
wrdata sweep.txt v(src) v(outp) v(outn)
echo "tone_hz = $&tone_hz" > sweep_setup.txt
echo "lead_s = $&lead_s" >> sweep_setup.txt
echo "hold_s = $&hold_s" >> sweep_setup.txt
echo "stop_s = $&stop_s" >> sweep_setup.txt
.endc

.end
