vga_core block bench: gain ends, bandwidth, common mode, node capacitances

.include benches/fixtures.spice
.options method=gear reltol=1e-4
.param ktail=0.074

Vdd vdd 0 {vdd}

* REFERENCES PROPORTIONAL TO T/R
* 100 uA at tt flows in Vsense, so itail runs from 0.5 to 7.4 uA and ifol is 20 uA
Bptat ptat 0 v=0.30*(temper+273.15)/300.15
Vsense ptat rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
Ftail 0 itail Vsense {ktail}
Fdump 0 idump Vsense {0.0875-ktail}
Ffol 0 ifol Vsense 0.2

* SIGNAL SOURCE
Vsp srcp 0 dc 0.75 ac 0.5
Vsn srcn 0 dc 0.75 ac 0.5 180
Xsource inp inn srcp srcn signal_source

Xcore inp inn outp outn itail idump ifol vdd 0 vga_core

* FOLLOWER WELL JUNCTIONS
* Not extracted, so the kit's isolbox model of each drawn well stands on its output
Xiso_p outp vdd 0 isolbox w=18.4u l=10.8u
Xiso_n outn vdd 0 isolbox w=18.4u l=10.8u

* ADC LOAD
Xloadp outp vdd adc_load
Xloadn outn vdd adc_load

* SINK COPIES
Xsink_p outp ifol sink_copy
Xsink_n outn ifol sink_copy

* NODE PROBES
* Differential current into one node pair at a time gives its admittance
Iprobe1p 0 xcore.first_p dc 0 ac 0
Iprobe1n 0 xcore.first_n dc 0 ac 0 180
Iprobe2p 0 xcore.second_p dc 0 ac 0
Iprobe2n 0 xcore.second_n dc 0 ac 0 180
Iprobe3p 0 outp dc 0 ac 0
Iprobe3n 0 outn dc 0 ac 0 180

.control
save all @n.xsink_p.xmsink.nsg13_lv_nmos[vsat] @n.xsink_n.xmsink.nsg13_lv_nmos[vsat] @n.xsink_p.xmsink.nsg13_lv_nmos[ids] @n.xsink_n.xmsink.nsg13_lv_nmos[ids]

* MAXIMUM GAIN
op
let cm_max = (v(outp)+v(outn))/2
let sinkp = @n.xsink_p.xmsink.nsg13_lv_nmos[vsat]
let sinkn = @n.xsink_n.xmsink.nsg13_lv_nmos[vsat]
let sink_top = (sinkp+sinkn-abs(sinkp-sinkn))/2
set sink_first = "$&sink_top"
echo "cm_max_v = $&cm_max"
set cm_top = "$&cm_max"
echo "itail_pin_v = $&v(itail)"
echo "idump_pin_v = $&v(idump)"
echo "ifol_pin_v = $&v(ifol)"
let drop_second = v(vdd)-(v(xcore.second_p)+v(xcore.second_n))/2
echo "drop2_v = $&drop_second"
let follower_current = 1e3*(@n.xsink_p.xmsink.nsg13_lv_nmos[ids]+@n.xsink_n.xmsink.nsg13_lv_nmos[ids])/2
echo "follower_ma = $&follower_current"
let supply_top = -i(vdd)
let power_top = 1e3*supply_top*v(vdd)
echo "core_power_max_mw = $&power_top"

ac dec 40 1e5 10e9
let gain = vdb(outp,outn)
meas ac gain_max_db find gain at=1e6
set gain_top = "$&gain_max_db"
let drop = gain - gain_max_db + 3
meas ac bw when drop=0 fall=1
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"
let follower = vdb(outp,outn) - vdb(xcore.second_p,xcore.second_n)
meas ac follower_db find follower at=1e6
let fdrop = follower - follower_db + 3
meas ac fpole when fdrop=0 fall=1
set follower_pole = "$&fpole"
let stage1 = vdb(xcore.first_p,xcore.first_n)
meas ac stage1_db find stage1 at=1e6
let stage2 = vdb(xcore.second_p,xcore.second_n) - stage1
meas ac stage2_db find stage2 at=1e6

alter vsp acmag=0
alter vsn acmag=0
alter iprobe1p acmag=1
alter iprobe1n acmag=1
ac lin 1 10e6 10e6
let y1 = 2/(v(xcore.first_p)-v(xcore.first_n))
let c_s1 = 1e15*imag(y1)/(2*pi*10e6)
let pole_s1 = real(y1)/(2*pi*imag(y1)/(2*pi*10e6))/1e6
echo "c_s1_ff = $&c_s1"
echo "pole_s1_mhz = $&pole_s1"

alter iprobe1p acmag=0
alter iprobe1n acmag=0
alter iprobe2p acmag=1
alter iprobe2n acmag=1
ac lin 1 10e6 10e6
let y2 = 2/(v(xcore.second_p)-v(xcore.second_n))
let c_s2 = 1e15*imag(y2)/(2*pi*10e6)
let pole_s2 = real(y2)/(2*pi*imag(y2)/(2*pi*10e6))/1e6
echo "c_s2_ff = $&c_s2"
echo "pole_s2_mhz = $&pole_s2"

* The follower output looks inductive, so its capacitance comes from the
* conductance and the follower pole read off the transfer above
alter iprobe2p acmag=0
alter iprobe2n acmag=0
alter iprobe3p acmag=1
alter iprobe3n acmag=1
ac lin 1 10e6 10e6
let y3 = 2/(v(outp)-v(outn))
let pole_out = $follower_pole/1e6
let c_out = 1e15*real(y3)/(2*pi*$follower_pole)
echo "c_out_ff = $&c_out"
echo "pole_out_mhz = $&pole_out"
alter iprobe3p acmag=0
alter iprobe3n acmag=0

* MINIMUM GAIN
alterparam ktail=0.005
reset
alter vsp acmag=0.5
alter vsn acmag=0.5
op
let cm_min = (v(outp)+v(outn))/2
let sinkp = @n.xsink_p.xmsink.nsg13_lv_nmos[vsat]
let sinkn = @n.xsink_n.xmsink.nsg13_lv_nmos[vsat]
let sink_bottom = (sinkp+sinkn-abs(sinkp-sinkn))/2
echo "cm_min_v = $&cm_min"
echo "itail_pin_min_v = $&v(itail)"
echo "idump_pin_min_v = $&v(idump)"
let supply_bottom = -i(vdd)
let power_bottom = 1e3*supply_bottom*v(vdd)
echo "core_power_min_mw = $&power_bottom"
let shift = 1e3*abs($cm_top - cm_min)
echo "cm_shift_mv = $&shift"
let sink_other = $sink_first
let margin = 1e3*(sink_other+sink_bottom-abs(sink_other-sink_bottom))/2
echo "sink_dc_margin_mv = $&margin"

ac lin 1 1e6 1e6
let gain_min = vdb(outp,outn)
echo "gain_min_db = $&gain_min"
let span = $gain_top - gain_min
echo "span_db = $&span"
.endc

.end
