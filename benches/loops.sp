borvga local loops, broken one at a time for Tian's injection
.include circuits/expgen.spice
.include circuits/borvga.spice
.include benches/fixtures.spice
.include benches/harness.spice
Xsrc inp inn srcp srcn signal_source
Vd vd 0 dc 0
Vctl vctl 0 dc {vc}
.options method=gear reltol=1e-4

* LOOPS
* name, subcircuit, instance, broken terminal, then the nets that pick the device
* The tail diode is closed through the level-shift follower, broken at the follower's gate
*@loop tail_reference vga_core xdut.xcore gate drain=vdd gate=itail source=tail_gate
* The squarer's top device is driven from the iexp pin and feeds the loop behind it
*@loop squarer_top squarer xdut.xgen.xsq2 gate drain=top_source gate=iexp source=vdd
* The divider's top device is driven from the Qa diode and feeds the loop behind it
*@loop divider_top i01_div xdut.xgen.xdiv gate drain=top gate=gate_a source=vdd
.end
