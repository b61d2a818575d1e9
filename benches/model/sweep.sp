borvga model, the whole amplifier's gain against vc
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 dc 0
.options method=gear reltol=1e-4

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
