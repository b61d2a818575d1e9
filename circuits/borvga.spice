* BORVGA
.subckt borvga inp inn outp outn vcp vcn iref ibg vdd vss
Xbias iref icv icv_replica iconst ifol ikref vdd vss bias_gen
Xgen vcp vcn icv ix0 i0 i01 iconst itail idump ibg icv_replica ikref vdd vss expgen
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
Xw9 ibg vss cparasitic c=5f
Xw10 icv_replica vss cparasitic c=5f
Xw11 ikref vss cparasitic c=5f

* FOLLOWER WELL JUNCTIONS
* Extraction gives no junction for the followers' isolated p-wells (18.4 x 10.8 um rings in
* vga_core), so the kit's isolbox model of each stands here on its output.
Xiso_p outp vdd vss isolbox w=18.4u l=10.8u
Xiso_n outn vdd vss isolbox w=18.4u l=10.8u
.ends borvga
