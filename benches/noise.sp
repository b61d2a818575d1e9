borvga input-referred noise at maximum gain
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
* noiseless source resistors, so only the IP's noise is referred to the input
Rsp srcp inp 50 noisy=0
Rsn srcn inn 50 noisy=0
Vd vd 0 dc 0 ac 1
Vctl vctl 0 dc 0.4
.options reltol=1e-4

.control
noise v(outp, outn) Vd dec 20 1meg 100meg
setplot noise1
* 20 points a decade from 1 MHz puts 10 MHz at index 20
let vn = inoise_spectrum[20]
let f_check = frequency[20]
echo "noise_at_hz = $&f_check"
let vn_nv = vn * 1e9
echo "vn_nv = $&vn_nv"
wrdata inoise.dat inoise_spectrum
.endc
.end
