vga_core block bench: input noise and HD3 at maximum gain

.include benches/fixtures.spice
.options method=gear reltol=1e-4
.param amp=5m

Vdd vdd 0 {vdd}

* REFERENCES PROPORTIONAL TO T/R
Bptat ptat 0 v=0.30*(temper+273.15)/300.15
Vsense ptat rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
Ftail 0 itail Vsense 0.074
Fdump 0 idump Vsense 0.0135
Ffol 0 ifol Vsense 0.2

* SIGNAL SOURCE
* Noiseless 50 ohm per side, so the figure is the core's own noise
Vcm cm 0 0.75
Vsp srcp cm dc 0 ac 0.5 sin(0 {amp} 10e6)
Vsn cm srcn dc 0 ac 0.5 sin(0 {amp} 10e6)
Rsp srcp inp 50 noisy=0
Rsn srcn inn 50 noisy=0

Xcore inp inn outp outn itail idump ifol vdd 0 vga_core

* SINK COPIES
Xsink_p outp ifol sink_copy
Xsink_n outn ifol sink_copy

* FOLLOWER WELL JUNCTIONS
* Not extracted, so the kit's isolbox model of each drawn well stands on its output
Xiso_p outp vdd 0 isolbox w=18.4u l=10.8u
Xiso_n outn vdd 0 isolbox w=18.4u l=10.8u

* ADC LOAD
Xloadp outp vdd adc_load
Xloadn outn vdd adc_load

.control

* GAIN AT 10 MHZ
op
ac lin 1 10e6 10e6
let gain = mag(v(outp)-v(outn))
let gain_db = db(gain)
echo "gain_10mhz_db = $&gain_db"
set gain_value = "$&gain"

* NOISE
* Only Vsp drives, so the differential input equals its value
alter vsn acmag=0
alter vsp acmag=1
noise v(outp,outn) vsp lin 1 10e6 10e6
setplot noise1
let vn = 1e9*inoise_spectrum
echo "vn_nv = $&vn"
let vout_noise = 1e9*onoise_spectrum
echo "vout_noise_nv = $&vout_noise"

* HD3
* Each side swings 0.075 V over the gain, for 300 mVppd differential out
let side = 0.075/$gain_value
alterparam amp = $&side
reset
save v(outp) v(outn) @n.xsink_p.xmsink.nsg13_lv_nmos[vsat] @n.xsink_n.xmsink.nsg13_lv_nmos[vsat]
tran 0.1n 400n 200n 0.1n
let vd = v(outp)-v(outn)
linearize vd
let phase = 2*pi*10e6*time
let a1 = 2*mean(vd*cos(phase))
let b1 = 2*mean(vd*sin(phase))
let a3 = 2*mean(vd*cos(3*phase))
let b3 = 2*mean(vd*sin(3*phase))
let h1 = sqrt(a1*a1+b1*b1)
let h3 = sqrt(a3*a3+b3*b3)
let hd3 = db(h3/h1)
let vpp = 2e3*h1
echo "vout_mvpp = $&vpp"
echo "hd3_dbc = $&hd3"
setplot tran1
let sinkp = @n.xsink_p.xmsink.nsg13_lv_nmos[vsat]
let sinkn = @n.xsink_n.xmsink.nsg13_lv_nmos[vsat]
let lowp = vecmin(sinkp)
let lown = vecmin(sinkn)
let least = 1e3*(lowp+lown-abs(lowp-lown))/2
echo "sink_margin_mv = $&least"
.endc

.end
