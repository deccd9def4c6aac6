RC noise with a known total, written the way the ber noise deck writes it
* Ra and Rb, 1 kohm each, load node a of 1 nF. Rb is noiseless, so a sees only
* Ra's thermal noise through the 318.3 kHz pole, and the gain from in is 1/2.
V1 in 0 dc 0 ac 1
Rb in a 1k noisy=0
Ra a 0 1k
C1 a 0 1n
.control
ac lin 1 1k 1k
let chain_gain = abs(v(a)) / abs(v(in))
echo "chain_gain = $&chain_gain"
noise v(a) v1 dec 20 1k 1g 1
setplot noise1
let load1 = onoise_ra
let load2 = onoise_ra_thermal
write ber_noise.raw onoise_spectrum load1 load2
setplot noise2
echo "onoise_total = $&onoise_total"
.endc
.end
