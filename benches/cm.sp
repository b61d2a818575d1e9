borvga output common mode across the control range
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 dc 0
.options method=gear reltol=1e-4

.control
dc Vctl -0.4 0.4 0.02
let cm = (v(outp) + v(outn)) / 2
meas dc cm_high max cm
meas dc cm_low min cm
let shift_mv = 1000 * (cm_high - cm_low)
echo "shift_mv = $&shift_mv"
echo "cm_low_v = $&cm_low"
echo "cm_high_v = $&cm_high"
.endc
.end
