borvga bandwidth at maximum gain into the ADC load
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0 ac 1
Vctl vctl 0 dc 0.4
.options method=gear reltol=1e-4

.control
ac dec 50 1meg 10g
let gain = db(v(outp) - v(outn))
meas ac gain_ref find gain at=1meg
meas ac gain_peak max gain
let edge = gain_ref - 3
meas ac bw when gain = edge fall=last
let bw_mhz = bw / 1e6
let peak_db = gain_peak - gain_ref
echo "gain_db = $&gain_ref"
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
wrdata ac_max_gain.dat gain

* MINIMUM GAIN
* No meas here, because signoff would read its lines as figures
alter vctl dc = -0.4
ac dec 50 1meg 10g
let gain = db(v(outp) - v(outn))
wrdata ac_min_gain.dat gain
.endc
.end
