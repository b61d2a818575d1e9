* EXPGEN
.subckt expgen vcp vcn icv ix0 i0 i01 iconst itail idump ibg icv_replica ikref vdd vss

* CONVERTERS
* The replica sees the string taps crossed, at vc = -V_x, so both its outputs sink into
* the PMOS diode of x_ref. It is six converters in one (every device six times), which cuts
* its share of the x-scale's mismatch, the largest one, by 2.4 (four left 0.054 /V of sigma
* against 0.048 /V). Its nodes carry no control signal, so the step never sees them.
Xconv vcp vcn icv ix0 ik1 ik2 vdd vss vi_conv
Xreplica refn refp icv_replica replica_shift irep irep vdd vss vi_conv copies=6
Xref ibg refp refn irep i0 i0_div vdd vss x_ref
Xdiv i0_div ikref i01 vdd vss i01_div
Xsq1 ik1 ik2 i0 iexp vdd vss cur_squarer
Xsq2 iexp i01 iconst itail idump vdd vss squarer

* WIRE LOADS
Xw1 ik1 vss cparasitic c=5f
Xw2 ik2 vss cparasitic c=5f
Xw3 iexp vss cparasitic c=5f
Xw4 refp vss cparasitic c=5f
Xw5 refn vss cparasitic c=5f
Xw6 i0_div vss cparasitic c=5f
.ends expgen
