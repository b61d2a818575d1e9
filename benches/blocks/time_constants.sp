borvga time constants of the generator and mirror nodes at minimum gain
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 dc -0.4
.options method=gear reltol=1e-4

* Each node's capacitance is the gate capacitance of every device whose gate is on it,
* plus the drain (and source) capacitance and junctions of the devices that touch it,
* plus its wire load. The conductance is the gm of the diode, or for top_source the gm
* looking into the sources on it. tau = C / G.
* The core runs extracted, so its devices carry no schematic names, and its tail node is
* read from the step bench instead.

.control
save @n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq1.xnlimit_fold.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xnlimit_out.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xplimit.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xplimit.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xconv.xcascode_fold_n.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xconv.xcascode_fold_n.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xconv.xcascode_fold_p.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xconv.xcascode_fold_p.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xconv.xcopy_cascode.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xconv.xcopy_cascode.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xconv.xcopy_unit_1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_2.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_3.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_4.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_5.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_6.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_7.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xcopy_unit_8.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_10.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_11.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_12.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_2.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_3.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_4.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_5.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_6.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_7.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_8.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_sink_unit_9.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_1.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_10.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_11.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_12.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_2.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_3.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_4.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_5.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_6.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_7.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_8.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk1_source_unit_9.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_10.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_11.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_12.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_13.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_14.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_15.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_16.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_17.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_2.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_3.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_4.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_5.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_6.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_7.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_8.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_sink_unit_9.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_1.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_10.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_11.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_12.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_13.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_14.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_15.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_16.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_17.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_2.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_3.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_4.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_5.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_6.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_7.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_8.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xk2_source_unit_9.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_cascode.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xconv.xmirror_cascode.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xconv.xmirror_cascode.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xconv.xmirror_unit_1.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_1.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_2.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_2.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_3.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_3.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_4.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_4.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_5.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_5.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_6.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_6.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_7.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_7.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xmirror_unit_8.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xconv.xmirror_unit_8.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xconv.xsink_cascode.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xconv.xsink_cascode.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xconv.xsink_cascode.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xconv.xsink_unit_1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_1.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_2.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_2.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_3.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_3.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_4.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_4.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_5.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_5.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_6.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_6.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_7.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_7.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsink_unit_8.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsink_unit_8.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_cascode.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xconv.xsource_cascode.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xconv.xsource_cascode.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xconv.xsource_unit_1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_1.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_2.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_2.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_3.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_3.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_4.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_4.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_5.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_5.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_6.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_6.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_7.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_7.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xconv.xsource_unit_8.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xconv.xsource_unit_8.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cjs]
save @n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[css]
save @n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq1.xm3.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xm3.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xm3.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cjs]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[css]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq1.xmk1.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq1.xmk1out.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmk1outc.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xmk1outc.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmk1outc.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xmsb.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmsbc.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmsd.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq1.xnfold.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq1.xnout.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xnoutc.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq1.xnoutc.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq1.xnoutc.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq1.xpa.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xpa.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq1.xpc.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xpc.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq1.xpcancel.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xpcancel.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq1.xpfold.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xpfold.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq1.xpfold.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xsq1.xsdummy.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xsdummy.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq1.xsik1.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq1.xsik1.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xnconstcopy.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq2.xnconstcopy.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq2.xncopy.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[gm]
save @n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[ids]
save @n.xdut.xgen.xsq2.xnsource.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq2.xnsourcec.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq2.xnsourcec.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq2.xnsourcec.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq2.xnsquare.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq2.xnsquarec.nsg13_lv_nmos[cdd]
save @n.xdut.xgen.xsq2.xnsquarec.nsg13_lv_nmos[cgg]
save @n.xdut.xgen.xsq2.xnsquarec.nsg13_lv_nmos[cjd]
save @n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xsq2.xpdumpout.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xpdumpout.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xpdumpout.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xpshared.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cjs]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[css]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xsq2.xqb.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[ids]
save @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cjs]
save @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[css]
save @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[cjs]
save @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[css]
save @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[gm]
save @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cdd]
save @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cgg]
save @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cjd]
save @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cjs]
save @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[css]
save @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[gm]
op

* conv_return_p
let cap = 10e-15
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_2.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_3.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_4.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_5.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_6.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_7.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_unit_8.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_2.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_3.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_4.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_5.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_6.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_7.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_8.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_9.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_10.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_11.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_sink_unit_12.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_2.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_3.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_4.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_5.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_6.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_7.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_8.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_9.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_10.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_11.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_12.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_13.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_14.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_15.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_16.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_sink_unit_17.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsink_cascode.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xconv.xsink_cascode.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xconv.xcascode_fold_p.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xconv.xcascode_fold_p.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_1.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_2.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_3.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_4.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_5.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_6.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_7.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsink_unit_8.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xconv.xsink_cascode.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "conv_return_p: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_conv_return_p_ns = $&tau"

* conv_ix0
let cap = 10e-15
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_2.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_3.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_4.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_5.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_6.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_7.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_unit_8.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_2.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_3.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_4.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_5.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_6.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_7.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_unit_8.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xsource_cascode.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xconv.xsource_cascode.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xconv.xcascode_fold_n.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xconv.xcascode_fold_n.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_1.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_2.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_3.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_4.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_5.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_6.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_7.nsg13_lv_nmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xsource_unit_8.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xconv.xsource_cascode.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "conv_ix0: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_conv_ix0_ns = $&tau"

* conv_mirror
let cap = 10e-15
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_1.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_2.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_3.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_4.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_5.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_6.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_7.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_unit_8.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_1.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_2.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_3.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_4.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_5.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_6.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_7.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_8.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_9.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_10.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_11.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk1_source_unit_12.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_1.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_2.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_3.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_4.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_5.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_6.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_7.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_8.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_9.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_10.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_11.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_12.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_13.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_14.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_15.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_16.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xk2_source_unit_17.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xconv.xmirror_cascode.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xconv.xmirror_cascode.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xconv.xcopy_cascode.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xconv.xcopy_cascode.nsg13_lv_nmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_1.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_2.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_3.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_4.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_5.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_6.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_7.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xconv.xmirror_unit_8.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xconv.xmirror_cascode.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "conv_mirror: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_conv_mirror_ns = $&tau"

* sq1_gate_a
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xpa.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xpa.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xm2.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_gate_a: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_gate_a_ns = $&tau"

* sq1_gate_c
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xm3.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xpc.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xpc.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_gate_c: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_gate_c_ns = $&tau"

* sq1_limit_gate, the output limit's own copy of I0
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnlimit_fold.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnlimit_out.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xplimit.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xplimit.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xnlimit_ref.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_limit_gate: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_limit_gate_ns = $&tau"

* sq1_sum
let cap = 5e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xpfold.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm3.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xm3.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xpcancel.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xpcancel.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmk1outc.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xmk1outc.nsg13_lv_nmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xpsum.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_sum: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_sum_ns = $&tau"

* sq1_fold
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnfold.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnoutc.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnout.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xpfold.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xpfold.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xnfoldc.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_fold: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_fold_ns = $&tau"

* sq1_ik1_diode
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmk1.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmk1out.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmk1outc.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xsik1.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xsik1.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xmk1c.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_ik1_diode: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_ik1_diode_ns = $&tau"

* sq1_diode_source
let cap = 5e-15
let cap = cap + abs(@n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmsd.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmsbc.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmsb.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xsdummy.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq1.xsdummy.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[css]) + abs(@n.xdut.xgen.xsq1.xm1.nsg13_lv_nmos[cjs])
let cap = cap + abs(@n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[css]) + abs(@n.xdut.xgen.xsq1.xm4.nsg13_lv_nmos[cjs])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq1.xmsdc.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq1_diode_source: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq1_diode_source_ns = $&tau"

* sq2_iexp
let cap = 5e-15
let cap = cap + abs(@n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqb.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq1.xnoutc.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq1.xnoutc.nsg13_lv_nmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq2_iexp: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq2_iexp_ns = $&tau"

* sq2_top_source
let cap = 10e-15
let cap = cap + abs(@n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[css]) + abs(@n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[cjs])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[css]) + abs(@n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cjs])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[css]) + abs(@n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[cjs])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[css]) + abs(@n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cjs])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq2.xqa.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[gm]
let conductance = conductance + @n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xsq2.xptop.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq2_top_source: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq2_top_source_ns = $&tau"

* sq2_square_gate
let cap = 5e-15
let cap = cap + abs(@n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqd.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnsquarec.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq2.xnsquarec.nsg13_lv_nmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xsq2.xqc.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq2_square_gate: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq2_square_gate_ns = $&tau"

* sq2_iexp_copy
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xncopy.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnsquarec.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnsquare.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnsourcec.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnsource.nsg13_lv_nmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xqcopy.nsg13_lv_pmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[gm]
let current = abs(@n.xdut.xgen.xsq2.xncopyc.nsg13_lv_nmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq2_iexp_copy: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq2_iexp_copy_ns = $&tau"

* sq2_source_gate
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xpshared.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnsourcec.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq2.xnsourcec.nsg13_lv_nmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xsq2.xpsource.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq2_source_gate: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq2_source_gate_ns = $&tau"

* sq2_dump_gate
let cap = 3e-15
let cap = cap + abs(@n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xpdumpout.nsg13_lv_pmos[cgg])
let cap = cap + abs(@n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cdd]) + abs(@n.xdut.xgen.xsq2.xqdump.nsg13_lv_pmos[cjd])
let cap = cap + abs(@n.xdut.xgen.xsq2.xnconstcopy.nsg13_lv_nmos[cdd]) + abs(@n.xdut.xgen.xsq2.xnconstcopy.nsg13_lv_nmos[cjd])
let conductance = 0
let conductance = conductance + @n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[gm]
let current = abs(@n.xdut.xgen.xsq2.xpdump.nsg13_lv_pmos[ids])
let tau = 1e9 * cap / conductance
let cap = 1e15 * cap
let current = 1e6 * current
echo "sq2_dump_gate: cap_ff = $&cap current_ua = $&current tau_ns = $&tau"
echo "tau_sq2_dump_gate_ns = $&tau"
.endc
.end
