* BIAS_GEN
.subckt bias_gen iref icv i0 ix0 i01 iconst ifol vdd vss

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
XMpconst iconst pgate vdd vdd sg13_lv_pmos w=10.5u l=2u ng=7 ; 8.75 uA, tail plus dump
XMpfol ifol pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=16 ; 20 uA follower reference

* GENERATOR SCALE
* I0 at about 4.2 uA widens x to about +-0.9 at vc = +-0.4 V, and I01 at about
* 5.4 uA lifts the top gain above +20 dB. Both were set on the tt gain sweep.
XMp0 i0 pgate vdd vdd sg13_lv_pmos w=5u l=2u ng=4
XMp01 i01 pgate vdd vdd sg13_lv_pmos w=6u l=2u ng=6

* AXIS SHIFT
XMpx0 ix0 pgate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; about 0.9 uA, moves x by about -0.15
.ends bias_gen
