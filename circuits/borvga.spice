* BORVGA
.subckt borvga inp inn outp outn vcp vcn iref vdd vss
Xbias iref icv i0 ix0 i01 iconst ifol vdd vss bias_gen
Xgen vcp vcn icv ix0 i0 i01 iconst itail idump vdd vss expgen
Xcore inp inn outp outn itail idump ifol vdd vss vga_core

* WIRE LOADS
Xw1 itail vss cparasitic c=10f
Xw2 idump vss cparasitic c=10f
Xw3 ifol vss cparasitic c=10f
Xw4 icv vss cparasitic c=5f
Xw5 i0 vss cparasitic c=5f
Xw6 i01 vss cparasitic c=5f
Xw7 iconst vss cparasitic c=5f
Xw8 ix0 vss cparasitic c=5f
.ends borvga
