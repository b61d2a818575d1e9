borvga HD3 at 300 mVppd output, 10 MHz, maximum gain
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0 ac 1 sin(0 1m 10meg)
Vctl vctl 0 dc 0.4

* SINK COPIES
Xsink_p outp xdut.ifol sink_copy
Xsink_n outn xdut.ifol sink_copy
.options method=gear reltol=1e-4

.control
* GAIN AT THE TONE
op
let vdsat_p = @n.xsink_p.xmsink.nsg13_lv_nmos[vdss]
let vdsat_n = @n.xsink_n.xmsink.nsg13_lv_nmos[vdss]
ac lin 1 10meg 10meg
let amplitude = 0.15 / mag(v(outp) - v(outn))
set amplitude = $&amplitude
set vdsat_p = $&op1.vdsat_p
set vdsat_n = $&op1.vdsat_n

* TONE SCALED TO 300 MVPPD OUT
alter @vd[sin] = [ 0 $amplitude 10meg ]
tran 0.05n 500n 0 0.05n
let vout = v(outp) - v(outn)
meas tran first_vpp pp vout from=400n to=500n
let amplitude = $amplitude * 0.3 / first_vpp
set amplitude = $&amplitude
destroy all

* SECOND PASS CORRECTS FOR COMPRESSION
alter @vd[sin] = [ 0 $amplitude 10meg ]
tran 0.05n 500n 0 0.05n
let vout = v(outp) - v(outn)
wrdata tran.dat vout
echo "10e6 300e-9 500e-9" > window.dat
meas tran outp_min min v(outp) from=300n to=500n
meas tran outn_min min v(outn) from=300n to=500n
let margin_p = outp_min - $vdsat_p
let margin_n = outn_min - $vdsat_n
compose margins values $&margin_p $&margin_n
let sink_margin_mv = 1000 * vecmin(margins)
echo "sink_margin_mv = $&sink_margin_mv"
.endc
.end
