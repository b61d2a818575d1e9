* BENCH FIXTURES

* T/R reference, the SoC's constant-gm bias
* A tenth of 0.30 V x T/300.15 K over a kit rsil of 3.0 kohm flows into iref.
.subckt ref_fixture iref
Bptat ptat 0 v=0.30*(temper+273.15)/300.15
Vsense ptat rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
Fcopy 0 iref Vsense 0.1
.ends ref_fixture

* Bandgap reference
* A tenth of a constant 0.30 V over a kit rsil equal to the one above flows into ibg.
* spread scales the copy, for the runs with ibg 2 % high and low.
.subckt bg_fixture ibg spread=1
Vbg bandgap 0 0.30
Vsense bandgap rtop 0
XRref rtop 0 0 rsil w=2u l=864.4u
Fcopy 0 ibg Vsense {0.1*spread}
.ends bg_fixture

* ADC sampling switch held in track, ideal sampling capacitor
.subckt adc_load in vdd
XMsw in vdd hold 0 sg13_lv_nmos w=20u l=0.13u
Chold hold 0 1p
.ends adc_load

* Copy of one follower sink (28 units of 8/0.8 um)
* Extraction numbers the core's devices anew, so a bench reads the sink's operating point off
* this copy, held by ideal sources at the sink's drain and gate voltages.
.subckt sink_copy drain gate
Egate copy_gate 0 gate 0 1
Edrain copy_drain 0 drain 0 1
XMsink copy_drain copy_gate 0 0 sg13_lv_nmos w=224u l=0.8u ng=28
.ends sink_copy

* 50 ohm per side from an ideal differential source
.subckt signal_source inp inn srcp srcn
Rsp srcp inp 50
Rsn srcn inn 50
.ends signal_source

* 1 kohm per side into the control pins
.subckt control_source vcp vcn drvp drvn
Rcp drvp vcp 1k
Rcn drvn vcn 1k
.ends control_source
