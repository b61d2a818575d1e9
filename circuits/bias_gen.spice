* BIAS_GEN
.subckt bias_gen iref icv icv_replica iconst ifol ikref vdd vss

* REFERENCE DIODE
XMnref iref iref vss vss sg13_lv_nmos w=4u l=2u ng=2 ; 10 uA in 2 squares, moderate inversion
XMnfold pgate iref vss vss sg13_lv_nmos w=4u l=2u ng=2

* PMOS MASTER
* Outputs are ratios of finger width at one length. The copies sit about 0.2 V
* further from their diodes than the master, which reads them about 8 % high at tt.
XMpref pgate pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=8 ; 1.25 uA per 1.5 um finger
Xw1 pgate vss cparasitic c=10f

* OUTPUTS
XMpcv icv pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=8 ; 10 uA converter bias
XMpcvr icv_replica pgate vdd vdd sg13_lv_pmos w=72u l=2u ng=48 ; 60 uA, 10 uA for each of the replica's six converters
XMpconst iconst pgate vdd vdd sg13_lv_pmos w=11.2u l=2u ng=7 ; 9.33 uA, tail plus dump: the tail at the window's top (x near 1.0) with the dump kept on
XMpfol ifol pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=16 ; 20 uA follower reference

* DIVIDER REFERENCE
XMpk ikref pgate vdd vdd sg13_lv_pmos w=3u l=2u ng=2 ; 2.5 uA sets k*iref in i01_div
.ends bias_gen
