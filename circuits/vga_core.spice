* VGA CORE

.subckt vga_core inp inn outp outn itail idump ifol vdd vss

* TAIL MIRROR
* The reference diode is closed through a source follower so that its drain
* sits near the tail nodes, because in weak inversion the kit's drain
* conductance alone moves a plain 1:24 copy by 30 % at the bottom of the range
XMtref itail tail_gate vss vss sg13_lv_nmos w=7u l=2u ng=1 ; long unit for low DIBL
XMtshift vdd itail tail_gate vss sg13_lv_nmos w=40u l=1u ng=8 ; weak inversion, small shift
XMtbias tail_gate idump vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 4 dump units, larger shift at low gain
XMt1 tail_first tail_gate vss vss sg13_lv_nmos w=168u l=2u ng=24 ; 24 units
XMt2 tail_second tail_gate vss vss sg13_lv_nmos w=168u l=2u ng=24 ; 24 units

* DUMP MIRROR
XMdref idump idump vss vss sg13_lv_nmos w=2u l=2u ng=1 ; pin below 0.73 V at ss_cold
XMd1p first_p idump vss vss sg13_lv_nmos w=24u l=2u ng=12 ; 12 units per side
XMd1n first_n idump vss vss sg13_lv_nmos w=24u l=2u ng=12
XMd2p second_p idump vss vss sg13_lv_nmos w=24u l=2u ng=12
XMd2n second_n idump vss vss sg13_lv_nmos w=24u l=2u ng=12

* STAGE 1
XM1p first_n inp tail_first vss sg13_lv_nmos w=80u l=0.3u ng=16 ; gm/Id 23 at 88 uA
XM1n first_p inn tail_first vss sg13_lv_nmos w=80u l=0.3u ng=16
XR1p vdd first_p vss rsil w=0.5u l=250u ; 3.4 kohm, 0.36 V drop
XR1n vdd first_n vss rsil w=0.5u l=250u

* STAGE 2
XM2p second_n first_p tail_second vss sg13_lv_nmos w=16u l=0.3u ng=4 ; gm/Id 14 for HD3
XM2n second_p first_n tail_second vss sg13_lv_nmos w=16u l=0.3u ng=4
XR2p vdd second_p vss rsil w=0.5u l=260u ; 3.5 kohm, 0.37 V drop
XR2n vdd second_n vss rsil w=0.5u l=260u

* NEUTRALIZATION
XCnp first_p second_p cap_cmim w=2.3u l=2.3u ; 7.9 fF, equal to M2 Cgd overlap
XCnn first_n second_n cap_cmim w=2.3u l=2.3u

* FOLLOWERS
XMfref ifol ifol vss vss sg13_lv_nmos w=4u l=0.2u ng=1
XMfp vdd second_p outp vss sg13_lv_nmos w=70u l=0.3u ng=14 ; Cgd overlap sets the width
XMfn vdd second_n outn vss sg13_lv_nmos w=70u l=0.3u ng=14
XMsp outp ifol vss vss sg13_lv_nmos w=192u l=0.2u ng=48 ; 48 units, 0.96 mA
XMsn outn ifol vss vss sg13_lv_nmos w=192u l=0.2u ng=48

.ends vga_core
