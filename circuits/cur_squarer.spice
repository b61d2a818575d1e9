.subckt cur_squarer ik1 ik2 i0 iexp vdd vss

* REFERENCE MIRRORS
* The kit's DIBL is large, so each copy that must hold its ratio is a self-cascoded pair
* whose lower devices see equal drain voltages.
XMrefc i0 i0 reference_middle vss sg13_lv_nmos w=32u l=1u ng=4  ; wide cascode, low Vgs
XMref reference_middle i0 vss vss sg13_lv_nmos w=4u l=8u ng=1  ; strong inversion, long
XMfeedc pgate i0 feed_middle vss sg13_lv_nmos w=32u l=1u ng=4
XMfeed feed_middle i0 vss vss sg13_lv_nmos w=4u l=8u ng=1
XPgate pgate pgate vdd vdd sg13_lv_pmos w=80u l=10u ng=4  ; I0 in four fingers of 20 um, the unit of the bank
XPa gate_a pgate vdd vdd sg13_lv_pmos w=80u l=10u ng=4
XPc gate_c pgate vdd vdd sg13_lv_pmos w=80u l=10u ng=4
XPik2 ik2 pgate vdd vdd sg13_lv_pmos w=220u l=10u ng=11  ; 2.75 I0: XSik2 cuts off where K2*Iin = -2.75 I0, x = -0.97, just short of the vertex
XPdummy dummy pgate vdd vdd sg13_lv_pmos w=220u l=10u ng=11  ; matches XPik2
XPik1 ik1 pgate vdd vdd sg13_lv_pmos w=200u l=10u ng=10  ; 2.5 I0: XSik1 cuts off at x = -1.25; at 2 I0 it starved at vc = -0.4 V and slowed the down step
XPcancel sum pgate vdd vdd sg13_lv_pmos w=200u l=10u ng=10  ; matches XPik1

* INPUT LEVEL SHIFTERS
XSik2 mirror_source vss ik2 vdd sg13_lv_pmos w=10u l=2u ng=1  ; gate at vss holds the pin above 0.35 V
XSdummy diode_source vss dummy vdd sg13_lv_pmos w=10u l=2u ng=1  ; same offset into the other source
XSik1 ik1_diode vss ik1 vdd sg13_lv_pmos w=10u l=2u ng=1

* SQUARE-LAW LOOP
* Each loop device is self-cascoded. The sum node follows vdd and sits 0.14 V under the
* diodes' drains at ss_cold and 0.48 V over them at ff_hot, and through the kit's DIBL
* that moved 2 I0 in iexp by -5 to +11 %, which bent the gain law differently per corner.
XM1c sum gate_a loop_1 vss sg13_lv_nmos w=32u l=1u ng=4
XM1 loop_1 gate_a diode_source vss sg13_lv_nmos w=8u l=8u ng=1  ; W/L of 1 keeps gate_a 0.15 V under vdd at ss_cold
XM2c gate_a gate_a loop_2 vss sg13_lv_nmos w=32u l=1u ng=4
XM2 loop_2 gate_a mirror_source vss sg13_lv_nmos w=8u l=8u ng=1
XM3c sum gate_c loop_3 vss sg13_lv_nmos w=32u l=1u ng=4
XM3 loop_3 gate_c mirror_source vss sg13_lv_nmos w=8u l=8u ng=1
XM4c gate_c gate_c loop_4 vss sg13_lv_nmos w=32u l=1u ng=4
XM4 loop_4 gate_c diode_source vss sg13_lv_nmos w=8u l=8u ng=1

* SOURCE SINKS
* Self-cascoded, so both lower devices see one Vds while the loop swings mirror_source
* 0.15 V either side of diode_source. A plain pair lost a third of K2*Iin at the hot corners.
XMsdc diode_source diode_source sink_diode_tap vss sg13_lv_nmos w=128u l=2u ng=16
XMsd sink_diode_tap diode_source vss vss sg13_lv_nmos w=64u l=8u ng=8 ; weak inversion keeps the sources low
XMsbc mirror_source diode_source sink_mirror_tap vss sg13_lv_nmos w=128u l=2u ng=16
XMsb sink_mirror_tap diode_source vss vss sg13_lv_nmos w=64u l=8u ng=8

* K1 SUM
* Half the gate area of the 8/8 um units at the same W/L. The K1 diode was the slowest
* node in the current squarer after a down step at ss_hot.
XMk1c ik1_diode ik1_diode k1_input_middle vss sg13_lv_nmos w=22.4u l=0.7u ng=4
XMk1 k1_input_middle ik1_diode vss vss sg13_lv_nmos w=5.6u l=5.6u ng=1  ; the offset subtracts here, so long
XMk1out k1_output_middle ik1_diode vss vss sg13_lv_nmos w=5.6u l=5.6u ng=1
XMk1outc sum ik1_diode k1_output_middle vss sg13_lv_nmos w=22.4u l=0.7u ng=4

* OUTPUT FOLD
XPsum sum sum vdd vdd sg13_lv_pmos w=80u l=1u ng=8  ; W/L of 80 keeps the loop drains high, short for speed
XPfold fold sum vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XNfoldc fold fold output_reference vss sg13_lv_nmos w=32u l=1u ng=4
XNfold output_reference fold fold_limit vss sg13_lv_nmos w=1.5u l=2u ng=1  ; lifts fold towards the sum node
XNout output_middle fold output_limit vss sg13_lv_nmos w=1.5u l=2u ng=1  ; 2 um for a fast fold node
XNoutc iexp fold output_middle vss sg13_lv_nmos w=32u l=1u ng=4

* BOTTOM LIMIT
* The shifters' bias sources above are the limit at the bottom of the law. Past the parabola's
* vertex (x = -1) 1 + x + x^2/2 rises again, so the square term must stop short of it: XSik2 cuts
* off at x = -0.97 and freezes it, and iexp then only falls with K1*Iin until XSik1 cuts off at
* x = -1.25, where iexp is about 0.4 I0 and the gain about 20 dB under its value at vc = -0.40 V
* (tt: -29.2 against -9.0 dB). Both are fixed multiples of I0, the unit of x, so they track
* the law at every corner.

* OUTPUT LIMIT
* Equal sinks of 5.5 I0 under both sides of the fold mirror. Below 5.5 I0 they sit in triode
* with equal drops, so the mirror holds its ratio; at 5.5 I0 both saturate and iexp stops, near
* x = 1.12, so the tail stays under the 1.25 to 1.3 iconst where the core's gain peaks at the hot
* corners and cannot fold back at the top of the pins' reach. The limit has its own copy of I0
* from the bank, so the limit devices' channel charge, which moves with the fold, does not
* couple into i0 and the bank (a gate on i0 held the down step 40 ns longer at tt). At 4 um the
* limit's DIBL let the tail creep up past the core's peak at ff_hot, -0.4 dB/V.
XPlimit limit_gate pgate vdd vdd sg13_lv_pmos w=80u l=10u ng=4  ; I0, one unit of the bank
XNlimit_ref limit_gate limit_gate vss vss sg13_lv_nmos w=4u l=8u ng=1  ; as XMref
XNlimit_fold fold_limit limit_gate vss vss sg13_lv_nmos w=22u l=8u ng=5  ; 5.5 I0 against XNlimit_ref
XNlimit_out output_limit limit_gate vss vss sg13_lv_nmos w=22u l=8u ng=5

* WIRE LOADS
Xw1 gate_a vss cparasitic c=3f
Xw2 gate_c vss cparasitic c=3f
Xw3 diode_source vss cparasitic c=5f
Xw4 mirror_source vss cparasitic c=5f
Xw5 sum vss cparasitic c=5f
Xw6 fold vss cparasitic c=3f
Xw7 pgate vss cparasitic c=5f
Xw8 ik1_diode vss cparasitic c=3f
Xw9 dummy vss cparasitic c=3f
Xw10 limit_gate vss cparasitic c=3f
.ends cur_squarer
