borvga model, block currents of the generator in place across the control range
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 dc 0
.options method=gear reltol=1e-4

.control
* PROBES stands for the currents of the 0 V sources that the model puts at the block pins
dc vctl -0.5 0.5 0.01
wrdata generator.dat v(vctl) PROBES
.endc
.end
