borvga gain sweep, gain against the control voltage
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice

* GRID
* vc spans every value that the pins reach with their 0.80 V common mode inside the supply,
* 2*(vdd - 0.8) each way: 10 mV steps inside +-0.60 V, past the window and up to where the
* output limit holds the gain flat, and 40 mV steps beyond.
.param sweep_top = {2 * (vdd - 0.8)} fine_step = 0.01 fine_edge = 0.60 coarse_step = 0.04
.include benches/gain_curve.spice
.end
