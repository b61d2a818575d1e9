* EXPGEN
.subckt expgen vcp vcn icv ix0 i0 i01 iconst itail idump vdd vss
Xconv vcp vcn icv ix0 ik1 ik2 vdd vss vi_conv
Xsq1 ik1 ik2 i0 iexp vdd vss cur_squarer
Xsq2 iexp i01 iconst itail idump vdd vss squarer

* WIRE LOADS
Xw1 ik1 vss cparasitic c=5f
Xw2 ik2 vss cparasitic c=5f
Xw3 iexp vss cparasitic c=5f
.ends expgen
