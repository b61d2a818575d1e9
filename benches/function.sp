borvga function, 10 MHz tone at minimum, middle and maximum control
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
* 6 mVppd in stays small at maximum gain
Vd vd 0 dc 0 sin(0 3m 10meg)
Vctl vctl 0 pwl(0 -0.4 1u -0.4 1.005u 0 2u 0 2.005u 0.4)
.options method=gear reltol=1e-4

.control
tran 0.1n 3u 0 0.2n
let vout = v(outp) - v(outn)
wrdata tran.dat vout
echo "-0.4 10e6 0.5e-6 1e-6" > windows.dat
echo "0 10e6 1.5e-6 2e-6" >> windows.dat
echo "0.4 10e6 2.5e-6 3e-6" >> windows.dat
.endc
.end
