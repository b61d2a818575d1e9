* GAIN AGAINST THE CONTROL VOLTAGE
* The including deck sets sweep_top (the largest |vc|), fine_step up to fine_edge and
* coarse_step beyond, and includes the harness ahead of this file.
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0 ac 1

* CONTROL POINT INDEX
* ngspice's dc takes one uniform step, so the sweep steps a point index and vctl follows it,
* fine_step a point inside +-fine_edge and coarse_step beyond. One sweep keeps each point
* starting from the last, which a second dc command would not: it starts from scratch.
Vindex index 0 dc 0
Bctl vctl 0 V = pwl(v(index), -1000, {-fine_edge - coarse_step * (1000 - fine_edge / fine_step)},
+ {-fine_edge / fine_step}, {-fine_edge}, {fine_edge / fine_step}, {fine_edge},
+ 1000, {fine_edge + coarse_step * (1000 - fine_edge / fine_step)})

* itl1/itl2: more Newton iterations a point than the default 50. Near vc = -0.44 V at ss_cold the
* current squarer's K2 shifter cuts off (the bottom limit), and a sweep stopped there on a copy
* with the output limit drawn at 11 I0. The tolerances stay as they are.
.options method=gear reltol=1e-4 itl1=1000 itl2=500
.csparam reach = {sweep_top}
.csparam fine_step = {fine_step}
.csparam fine_edge = {fine_edge}
.csparam coarse_step = {coarse_step}

.control
* AC GAIN AT 1 MHZ AT BOTH ENDS AND THE MIDDLE
foreach vc -0.4 0 0.4
  let point = $vc / fine_step
  alter vindex dc = $&point
  ac lin 1 1meg 1meg
  let gain_lin = mag(v(outp) - v(outn))
  let gain = db(gain_lin)
  echo "$vc $&gain" >> ac_points.dat
  set gain_last = "$&gain_lin"
  destroy all
end

* OFFSET AT MAXIMUM GAIN
* Each operating point from scratch takes gmin stepping, the slowest part of the bench, so
* only the last AC point gets an op of its own.
op
let offset_mv = 1000 * (v(outp) - v(outn)) / $gain_last
echo "offset_mv = $&offset_mv"
destroy all

* SWEEP
* Each AC point needs its own operating point, which the extracted core reaches only
* through gmin stepping, so the sweep takes the gain from two DC sweeps 2 mV apart at the
* input, each point starting from the last. The post script holds it to the AC points above.
* The coarse steps start at +-fine_edge and run until they pass the reach, so -0.40, 0 and
* +0.40 V stay on the grid. The sweep runs downwards, because at ss_cold the operating point at
* the bottom end does not converge from scratch at these tolerances.
option reltol=1e-6 vntol=1e-10 abstol=1e-15
if reach > fine_edge + 1e-6
  let last = fine_edge / fine_step + ceil((reach - fine_edge) / coarse_step - 1e-6)
else
  let last = floor(reach / fine_step + 1e-6)
end
alter vd dc = 1e-3
dc vindex $&last -$&last -1
let vout_high = v(outp) - v(outn)
alter vd dc = -1e-3
dc vindex $&last -$&last -1
let gain = db((dc1.vout_high - (v(outp) - v(outn))) / 2e-3)
let control = v(vctl)
setscale control
wrdata sweep_raw.dat gain
.endc
