* I01_DIV
.subckt i01_div i0 ikref i01 vdd vss

* I0 COPIES
* Self-cascoded. Plain copies followed the loop's gate nodes, which move with the supply,
* and put the divider's constant 22 % low at ss_cold and 25 % high at ff_hot.
XNinc i0 i0 in_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNin in_middle i0 vss vss sg13_lv_nmos w=4u l=4u ng=1
XNac gate_a i0 a_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNa a_middle i0 vss vss sg13_lv_nmos w=4u l=4u ng=1 ; sinks the Qa diode
XNcc gate_c i0 c_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNc c_middle i0 vss vss sg13_lv_nmos w=4u l=4u ng=1 ; sinks the Qc diode
XNsc shared_gate i0 s_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNs s_middle i0 vss vss sg13_lv_nmos w=4u l=4u ng=1
XPs shared_gate shared_gate vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XPshared ikref shared_gate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ; I0 into the shared source, so Qb keeps ikref

* TRANSLINEAR LOOP
* Weak-inversion PMOS with each well on its own source, up through Qa and Qc,
* down through Qb and Qd, so I01 = I0^2 * Sb*Sd / (Sa*Sc*ikref). Unit 5 um by 1 um.
XQa gate_a gate_a top top sg13_lv_pmos w=40u l=1u ng=8 ; Sa = 8
XQb vss gate_a ikref ikref sg13_lv_pmos w=20u l=1u ng=4 ; Sb = 4
XQc gate_c gate_c ikref ikref sg13_lv_pmos w=40u l=1u ng=8 ; Sc = 8
XQd quotient gate_c top top sg13_lv_pmos w=50u l=1u ng=9 ; Sd = 10, wide fingers

* LOOP SOURCE
* Narrow, so the top node sits about 0.25 V under vdd and the feeds into ikref keep
* their headroom at the low supply
XPtop top gate_a vdd vdd sg13_lv_pmos w=2u l=1u

* OUTPUT
XNqc quotient quotient q_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNq q_middle quotient vss vss sg13_lv_nmos w=4u l=4u ng=1
XNqcopyc out_gate quotient copy_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNqcopy copy_middle quotient vss vss sg13_lv_nmos w=4u l=4u ng=1
XPq out_gate out_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XPout i01 out_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; weak inversion, saturated 0.1 V below vdd

* WIRE LOADS
Xw1 top vss cparasitic c=5f
Xw2 ikref vss cparasitic c=5f
Xw3 out_gate vss cparasitic c=3f
.ends i01_div
