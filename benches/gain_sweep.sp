borvga gain sweep, AC gain at 1 MHz against the control voltage
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0 ac 1
Vctl vctl 0 dc 0
.options method=gear reltol=1e-4

.control
* OFFSET AT MAXIMUM GAIN
alter vctl dc = 0.4
op
let vos = v(outp) - v(outn)
ac lin 1 1meg 1meg
let gain_lin = mag(v(outp) - v(outn))
let offset_mv = 1000 * op1.vos / gain_lin
echo "offset_mv = $&offset_mv"
destroy all

* SWEEP
* vc from -0.5 to +0.5 V in 101 points; the window search keeps -0.4 to +0.4 V
let k = 0
while k < 101
  let vc = -0.5 + 0.01 * k
  alter vctl dc = $&vc
  ac lin 1 1meg 1meg
  let gain = db(v(outp) - v(outn))
  echo "$&vc $&gain" >> sweep.dat
  destroy all
  let k = k + 1
end
.endc
.end
