* BENCH HARNESS
* Supply, T/R and bandgap references, control drive, the IP and its ADC loads. The deck adds the
* signal source on srcp/srcn (from vd), and the sources vd and vctl.
Vdd vdd 0 {vdd}
Xref iref ref_fixture
Xbg ibg bg_fixture

* SIGNAL SPLIT
Vincm cm 0 0.75
Einp srcp cm vd 0 0.5
Einn srcn cm vd 0 -0.5

* CONTROL DRIVE
Vctlcm cmc 0 0.8
Ecp drvp cmc vctl 0 0.5
Ecn drvn cmc vctl 0 -0.5
Xctl vcp vcn drvp drvn control_source

* DEVICE UNDER TEST
Xdut inp inn outp outn vcp vcn iref ibg vdd 0 borvga
Xadcp outp vdd adc_load
Xadcn outn vdd adc_load
