* Load inductor alone at 2.45 GHz


* Drive a to b with the centre tap open and the shield tied to vss, as the
* generator's figures are taken
Xcoil a b ct 0 lunba_lload
Idrive b a dc 0 ac 1
Rleak_a a 0 1g
Rleak_b b 0 1g

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let z = v(a) - v(b)
let l_nh = imag(z) / (2 * pi * 2.45e9) * 1e9
let q = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "q = $&q"
.endc

.end
