borvga gain settling after full-range control steps, 50 MHz tone
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0 sin(0 3m 50meg)
* up at 0.4 us, down at 1.9 us, 5 ns edges
Vctl vctl 0 pwl(0 -0.4 0.4u -0.4 0.405u 0.4 1.9u 0.4 1.905u -0.4)
.options method=gear reltol=1e-4

.control
tran 0.1n 3.4u 0 0.2n
let vout = v(outp) - v(outn)
wrdata tran.dat vout
echo "50e6 0.4e-6 1.9e-6" > steps.dat
echo "50e6 1.9e-6 3.4e-6" >> steps.dat
.endc
.end
