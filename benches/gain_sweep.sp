borvga gain sweep, gain against the control voltage
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0 ac 1
Vctl vctl 0 dc 0
* itl1/itl2: more Newton iterations a point than the default 50. Near vc = -0.44 V at ss_cold the
* current squarer's K2 shifter cuts off (the bottom limit), and a sweep stopped there on a copy
* with the output limit drawn at 11 I0. The tolerances stay as they are.
.options method=gear reltol=1e-4 itl1=1000 itl2=500
.csparam reach = {2*(vdd-0.8)}

.control
* AC GAIN AT 1 MHZ AT BOTH ENDS AND THE MIDDLE
* The point at +0.4 V also gives the offset at maximum gain
foreach vc -0.4 0 0.4
  alter vctl dc = $vc
  op
  let vos = v(outp) - v(outn)
  ac lin 1 1meg 1meg
  let gain_lin = mag(v(outp) - v(outn))
  let gain = db(gain_lin)
  echo "$vc $&gain" >> ac_points.dat
  let offset_mv = 1000 * op1.vos / gain_lin
  set offset = "$&offset_mv"
  destroy all
end
echo "offset_mv = $offset"

* SWEEP
* Each AC point needs its own operating point, which the extracted core reaches only
* through gmin stepping, so the sweep takes the gain from two DC sweeps 2 mV apart at the
* input, each point starting from the last. The post script holds it to the AC points above.
* vc spans every value that the pins reach with their 0.80 V common mode inside the supply,
* 2*(vdd - 0.8) each way, cut to the 10 mV grid so that -0.40, 0 and +0.40 V stay on it.
* It runs downwards, because at ss_cold the operating point at the bottom end does not
* converge from scratch at these tolerances.
option reltol=1e-6 vntol=1e-10 abstol=1e-15
let top = floor(100 * reach + 1e-6) / 100
alter vd dc = 1e-3
dc vctl $&top -$&top -0.01
let vout_high = v(outp) - v(outn)
alter vd dc = -1e-3
dc vctl $&top -$&top -0.01
let gain = db((dc1.vout_high - (v(outp) - v(outn))) / 2e-3)
wrdata sweep_raw.dat gain
.endc
.end
