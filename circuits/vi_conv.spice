.subckt vi_conv vcp vcn icv ix0 ik1 ik2 vdd vss copies=1

* BIAS
* copies sets every device's width and fingers, for the replica in x_ref drawn as six
* converters in one. Widths, not multipliers: the kit's width error is absolute, so m = 6 left
* the x-scale's sigma 17 % above six separate converters over 60 samples.
* Every current below is a ratio of icv, in units of 2.5 uA per w=8u l=2u NMOS
Xbias icv icv vss vss sg13_lv_nmos w={copies*32e-6} l=2u ng={copies*8} ; 10 uA reference
Xtail_p source_p icv vss vss sg13_lv_nmos w={copies*28e-6} l=4u ng={copies*7} ; 4.4 uA by W/L, 6.4 uA at tt on the long channel's lower threshold; long and wide so it stays saturated at the replica's common mode
Xtail_n source_n icv vss vss sg13_lv_nmos w={copies*28e-6} l=4u ng={copies*7}
Xfold_sink fold_gate icv vss vss sg13_lv_nmos w={copies*8e-6} l=2u ng={copies*2}
Xfold_diode fold_gate fold_gate vdd vdd sg13_lv_pmos w={copies*8e-6} l=1u ng={copies*2} ; 2.5 uA, copied 9:2 into the folds
Xcascode_fold_sink cascode_fold icv vss vss sg13_lv_nmos w={copies*3.5e-6} l=2u ng={copies}
Xcascode_fold_diode cascode_fold cascode_fold vdd vdd sg13_lv_pmos w={copies*0.75e-6} l=3.5u ng={copies} ; holds the pair drains 0.2 V below vdd
Xcascode_n_source cascode_n fold_gate vdd vdd sg13_lv_pmos w={copies*4e-6} l=1u ng={copies}
Xcascode_n_diode cascode_n cascode_n vss vss sg13_lv_nmos w={copies*0.5e-6} l=9u ng={copies} ; mirror taps near 0.25 V
Xcascode_p_sink cascode_p icv vss vss sg13_lv_nmos w={copies*4e-6} l=2u ng={copies}
Xcascode_p_diode cascode_p cascode_p vdd vdd sg13_lv_pmos w={copies*1e-6} l=8u ng={copies} ; mirror taps near vdd - 0.2 V

* INPUT PAIR
Xpair_p drain_p vcp source_p vss sg13_lv_nmos w={copies*3.77e-6} l=3.72u ng={copies} ; 14 um2, above 2.8u x 4u, for the mismatch of the x-scale, and W/L near 1 for the cubic
Xpair_n drain_n vcn source_n vss sg13_lv_nmos w={copies*3.77e-6} l=3.72u ng={copies}

* AUXILIARY PAIR
* Gated by the inputs, so the pair between the sources stays on at every vc. Its
* conductance rises with |vc| while the input pair compresses, and the rise wins, so the
* cubic is expansive. The input pair at 3.77u/3.72u rather than 3.5u/4u, at the same area,
* sits at a lower Vgs, which leaves this pair nearer threshold and expanding more (c = 0.080
* at tt, from 0.047 to 0.114 over the corners). Its own width, 7 % up, holds the slope near
* 22 uA/V. The p side is 1.47 times as wide, so the conductance rises more for vc > 0, which
* gives the even term (b = 0.109 at tt). A narrower or shorter pair here spread the cubic
* wider over the corners.
Xauxiliary_p source_p vcp source_n vss sg13_lv_nmos w={copies*1.28e-6} l=16u ng={copies}
Xauxiliary_n source_n vcn source_p vss sg13_lv_nmos w={copies*0.87e-6} l=16u ng={copies}

* FOLDING
Xfold_p drain_p fold_gate vdd vdd sg13_lv_pmos w={copies*144e-6} l=4u ng={copies*18} ; 11.25 uA, above the largest drain current; 4 um long, the folds were the largest mismatch in x
Xfold_n drain_n fold_gate vdd vdd sg13_lv_pmos w={copies*144e-6} l=4u ng={copies*18}
Xcascode_fold_p return_p cascode_fold drain_p vdd sg13_lv_pmos w={copies*16e-6} l=1u ng={copies} ; moderate inversion, so the drains move little with the pair current
Xcascode_fold_n ix0 cascode_fold drain_n vdd sg13_lv_pmos w={copies*16e-6} l=1u ng={copies}

* SINK SIDE
* The p side's returned current on its diode. K1 is 12:8 and K2 is 17:8 of it, so K2/K1 = 17/12.
* Units of 1.4u/5.6u (and 2.8u/2.8u in the PMOS mirror): the unit mirrors set the scale of x.
* At 1u/4u and 2u/2u their mismatch put 12 % of sigma on it; at 2u/8u and 4u/4u the 37 gates
* on each mirror node (about 3 pF) held the down step of the gain 40 ns longer at ss_hot.
Xsink_cascode return_p cascode_n sink_tap vss sg13_lv_nmos w={copies*4e-6} l=0.5u ng={copies}
Xsink_unit_1 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_2 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_3 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_4 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_5 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_6 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_7 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsink_unit_8 sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_cascode ik1 cascode_n k1_sink_tap vss sg13_lv_nmos w={copies*6e-6} l=0.5u ng={copies}
Xk1_sink_unit_1 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_2 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_3 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_4 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_5 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_6 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_7 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_8 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_9 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_10 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_11 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk1_sink_unit_12 k1_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_cascode ik2 cascode_n k2_sink_tap vss sg13_lv_nmos w={copies*8.5e-6} l=0.5u ng={copies}
Xk2_sink_unit_1 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_2 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_3 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_4 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_5 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_6 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_7 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_8 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_9 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_10 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_11 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_12 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_13 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_14 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_15 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_16 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xk2_sink_unit_17 k2_sink_tap return_p vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}

* SOURCE SIDE
* The n side's returned current on its diode. The node is a pin (ix0), where a current
* joining ahead of both ratios would shift the law's axis; the chosen law (x0 = 0) leaves it
* without one, and the replicas leave it open.
Xsource_cascode ix0 cascode_n source_tap vss sg13_lv_nmos w={copies*4e-6} l=0.5u ng={copies}
Xsource_unit_1 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_2 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_3 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_4 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_5 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_6 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_7 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xsource_unit_8 source_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_cascode mirror cascode_n copy_tap vss sg13_lv_nmos w={copies*4e-6} l=0.5u ng={copies}
Xcopy_unit_1 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_2 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_3 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_4 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_5 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_6 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_7 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xcopy_unit_8 copy_tap ix0 vss vss sg13_lv_nmos w={copies*1.4e-6} l=5.6u ng={copies}
Xmirror_cascode mirror cascode_p mirror_tap vdd sg13_lv_pmos w={copies*8e-6} l=0.5u ng={copies}
Xmirror_unit_1 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_2 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_3 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_4 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_5 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_6 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_7 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xmirror_unit_8 mirror_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_cascode ik1 cascode_p k1_source_tap vdd sg13_lv_pmos w={copies*12e-6} l=0.5u ng={copies}
Xk1_source_unit_1 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_2 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_3 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_4 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_5 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_6 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_7 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_8 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_9 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_10 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_11 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk1_source_unit_12 k1_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_cascode ik2 cascode_p k2_source_tap vdd sg13_lv_pmos w={copies*17e-6} l=0.5u ng={copies}
Xk2_source_unit_1 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_2 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_3 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_4 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_5 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_6 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_7 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_8 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_9 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_10 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_11 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_12 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_13 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_14 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_15 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_16 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}
Xk2_source_unit_17 k2_source_tap mirror vdd vdd sg13_lv_pmos w={copies*2.8e-6} l=2.8u ng={copies}

* WIRE LOADS
Xwire_source_p source_p vss cparasitic c={copies*2e-15}
Xwire_source_n source_n vss cparasitic c={copies*2e-15}
Xwire_drain_p drain_p vss cparasitic c={copies*3e-15}
Xwire_drain_n drain_n vss cparasitic c={copies*3e-15}
Xwire_return_p return_p vss cparasitic c={copies*10e-15}
Xwire_ix0 ix0 vss cparasitic c={copies*10e-15}
Xwire_mirror mirror vss cparasitic c={copies*10e-15}
Xwire_ik1 ik1 vss cparasitic c={copies*5e-15}
Xwire_ik2 ik2 vss cparasitic c={copies*5e-15}
.ends vi_conv
