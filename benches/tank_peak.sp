* Lunba tank resonance with a fixed load

.include circuits/lunba_tank.spice

* fixed load: the load coil and the rest of the output node
* 3.06 nH is lunba_lload's differential inductance. 224 fF is what the other
* blocks and the drawn wires on outp and outn add across them at 2.45 GHz and
* tt: the load deck of the model bench without the tank, on the extracted
* blocks and routes, less the susceptance of 3.06 nH.
Xtank outp outn 0 lunba_tank
Lload outp outn 3.06n
Crest outp outn 224f

* hold the DC level of the floating outputs
Rhold_p outp 0 1g
Rhold_n outn 0 1g

* differential test current
Itest outn outp dc 0 ac 1

.control
set num_threads=1
ac lin 1001 2g 3g

* find the peak of the differential impedance
let impedance = mag(v(outp) - v(outn))
let slope = deriv(impedance)
meas ac peak_hz when slope=0 fall=1
meas ac peak_ohm max impedance
let peak_ghz = peak_hz / 1e9

echo "tank_peak_ghz = $&peak_ghz"
echo "tank_peak_ohm = $&peak_ohm"
.endc

.end
