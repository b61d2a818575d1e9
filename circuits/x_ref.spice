* X_REF
.subckt x_ref ibg refp refn irep i0 i0_div vdd vss

* BANDGAP COPY
* Self-cascoded, so the lower devices of each mirror see equal drain voltages. The
* kit's DIBL moves a plain copy by 8 % between its diode and the string's feed.
XMnbgc ibg ibg bg_middle vss sg13_lv_nmos w=32u l=1u ng=4 ; wide cascode, low Vgs
XMnbg bg_middle ibg vss vss sg13_lv_nmos w=4u l=8u ng=1 ; 10 uA pin diode
XMnfeedc feed_gate ibg feed_middle vss sg13_lv_nmos w=64u l=1u ng=8
XMnfeed feed_middle ibg vss vss sg13_lv_nmos w=8u l=8u ng=2 ; 2:1, 20 uA
XMpdiode diode_drain feed_gate vdd vdd sg13_lv_pmos w=192u l=16u ng=32 ; weak inversion, low Vdsat
XMpfeed refp feed_gate vdd vdd sg13_lv_pmos w=192u l=16u ng=32 ; 0.2 V across it at 1.08 V

* DIODE DROP
* 0.1 V between the diode's drain and its gate brings its Vsd near the feed's,
* which the kit's DIBL would otherwise read as a few percent of V_x
XRdrop1 diode_drain drop_middle vss rsil w=1u l=286u
XRdrop2 drop_middle feed_gate vss rsil w=1u l=143u

* STRING
* Units of 2 kohm at 20 uA. Five of 292 um hold the replica's inputs 0.204 V apart, which
* sets the x-scale (2.39 /V at tt, 2 % under five units of 286 um), and 17 below set their
* common mode to 0.78 V, where the replica's Gm matches the main converter's at 0.80 V. The
* top tap stays at 0.88 V, 0.2 V under the low supply.
XRx1 refp string_1 vss rsil w=1u l=292u
XRx2 string_1 string_2 vss rsil w=1u l=292u
XRx3 string_2 string_3 vss rsil w=1u l=292u
XRx4 string_3 string_4 vss rsil w=1u l=292u
XRx5 string_4 refn vss rsil w=1u l=292u
XRb1 refn string_6 vss rsil w=1u l=286u
XRb2 string_6 string_7 vss rsil w=1u l=286u
XRb3 string_7 string_8 vss rsil w=1u l=286u
XRb4 string_8 string_9 vss rsil w=1u l=286u
XRb5 string_9 string_10 vss rsil w=1u l=286u
XRb6 string_10 string_11 vss rsil w=1u l=286u
XRb7 string_11 string_12 vss rsil w=1u l=286u
XRb8 string_12 string_13 vss rsil w=1u l=286u
XRb9 string_13 string_14 vss rsil w=1u l=286u
XRb10 string_14 string_15 vss rsil w=1u l=286u
XRb11 string_15 string_16 vss rsil w=1u l=286u
XRb12 string_16 string_17 vss rsil w=1u l=286u
XRb13 string_17 string_18 vss rsil w=1u l=286u
XRb14 string_18 string_19 vss rsil w=1u l=286u
XRb15 string_19 string_20 vss rsil w=1u l=286u
XRb16 string_20 string_21 vss rsil w=1u l=286u
XRb17 string_21 vss vss rsil w=1u l=286u

* REPLICA OUTPUT MIRROR
* Both outputs of the replica, six converters in one, land on this diode, 6 x 29/8 of one
* Iin. Fingers of 2 um by 4 um. 206 of them against I0's 17 set s = 0.85 of the law (x near
* +1.0 at vc = +0.40 V and -0.83 at -0.40 V at tt); 240, 40 for each converter, gave s = 1.0.
XMprep rep_diode rep_diode vdd vdd sg13_lv_pmos w=412u l=4u ng=206 ; I0 = 17/206 of the replica sets the scale of x
XMpi0 i0 rep_diode vdd vdd sg13_lv_pmos w=34u l=4u ng=17 ; I0
XMpdiv i0_div rep_diode vdd vdd sg13_lv_pmos w=40u l=4u ng=20 ; i01_div's input, 20/17 of I0 (i01 goes as its square, so the tail does not follow I0)

* PIN DROP
* Holds the replica's outputs about 0.12 V under the diode, near the main converter's
* output pins, because the converter's outputs move with their pin voltage. 2 kohm for
* the replica's six-fold current.
XRpin1 irep pin_1 vss rsil w=2u l=286u
XRpin2 pin_1 rep_diode vss rsil w=2u l=286u

* WIRE LOADS
Xw1 feed_gate vss cparasitic c=5f
Xw2 rep_diode vss cparasitic c=20f
.ends x_ref
