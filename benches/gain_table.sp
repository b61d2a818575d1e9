borvga gain table, gain against the control voltage in 50 mV steps
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice

* GRID
.param sweep_top = 0.50 fine_step = 0.05 fine_edge = 0.50 coarse_step = 0.05
.include benches/gain_curve.spice
.end
