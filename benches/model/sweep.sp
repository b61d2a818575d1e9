borvga model, the whole amplifier's gain against vc
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 dc 0
* itl1/itl2: more Newton iterations a point than the default 50. Near vc = -0.44 V at ss_cold the
* current squarer's K2 shifter cuts off (the bottom limit), and a sweep stopped there on a copy
* with the output limit drawn at 11 I0. The tolerances stay as they are.
.options method=gear reltol=1e-4 itl1=1000 itl2=500

.control
* Gain from two DC sweeps 2 mV apart at the input, each point starting from the last, as
* in the gain_sweep bench, whose AC check points hold this method to the AC gain at 1 MHz.
* The sweeps run down from +0.5 V, as there, for the operating point at ss_cold.
option reltol=1e-6 vntol=1e-10 abstol=1e-15
alter vd dc = 1e-3
dc vctl 0.5 -0.5 -0.01
let vout_high = v(outp) - v(outn)
alter vd dc = -1e-3
dc vctl 0.5 -0.5 -0.01
let gain = db((dc1.vout_high - (v(outp) - v(outn))) / 2e-3)
wrdata sweep_gain.dat gain
.endc
.end
