borvga supply power at minimum, middle and maximum control
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 pwl(0 -0.4 300n -0.4 305n 0 600n 0 605n 0.4)
.options method=gear reltol=1e-4

.control
tran 0.5n 900n
let supply = -i(vdd) * v(vdd)
meas tran p_min avg supply from=200n to=300n
meas tran p_mid avg supply from=500n to=600n
meas tran p_max avg supply from=800n to=900n
compose draws values $&p_min $&p_mid $&p_max
let power_mw = 1000 * vecmax(draws)
echo "power_mw = $&power_mw"
.endc
.end
