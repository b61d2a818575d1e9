* VGA CORE

.subckt vga_core inp inn outp outn itail idump ifol vdd vss

* TAIL MIRROR
* The reference diode is closed through a source follower so that its drain
* sits near the tail nodes, because in weak inversion the kit's drain
* conductance alone moves a plain 1:24 copy by 30 % at the bottom of the range.
* The follower and the mirror gates form a local loop whose second pole is the
* gate node, so the gate area is kept small and the follower runs on a fixed
* 60 uA from the ifol line. A dump-driven bias would tie the tail to the slow
* dump node and undershoot the down step.
XMtref itail tail_gate vss vss sg13_lv_nmos w=3.5u l=1u ng=1
XMtshift vdd itail tail_gate vss sg13_lv_nmos w=120u l=0.5u ng=24 ; weak inversion, small shift
XMtbias tail_gate ifol vss vss sg13_lv_nmos w=24u l=0.8u ng=3 ; 3 ifol units, 60 uA
XMt1 tail_first tail_gate vss vss sg13_lv_nmos w=84u l=1u ng=24 ; 24 units
XMt2 tail_second tail_gate vss vss sg13_lv_nmos w=84u l=1u ng=24 ; 24 units
XCtail itail vss cap_cmim w=6.5u l=6.5u ; 63 fF, phase margin with a light pin

* DUMP MIRROR
* 11 units per side against 12 nominal. The copies sit 0.3 to 0.4 V above the
* diode and read 7 to 8 % high at the bottom of the range at every corner, and
* the bottom is where the dump sets the load current.
XMdref idump idump vss vss sg13_lv_nmos w=2u l=2u ng=1 ; pin below 0.73 V at ss_cold
XMd1p first_p idump vss vss sg13_lv_nmos w=22u l=2u ng=11
XMd1n first_n idump vss vss sg13_lv_nmos w=22u l=2u ng=11
XMd2p second_p idump vss vss sg13_lv_nmos w=22u l=2u ng=11
XMd2n second_n idump vss vss sg13_lv_nmos w=22u l=2u ng=11

* STAGE 1
* At minimum length the pair's Vgs is 75 to 90 mV higher than at 0.3 um, which keeps its
* drains in saturation when a fast threshold meets 1.08 V and 85 C.
XM1p first_n inp tail_first vss sg13_lv_nmos w=120u l=0.13u ng=24 ; gm/Id 24 at 106 uA
XM1n first_p inn tail_first vss sg13_lv_nmos w=120u l=0.13u ng=24
XR1p vdd first_p vss rsil w=0.5u l=235u ; 3.2 kohm, 0.37 V drop at tt, the window's top
XR1n vdd first_n vss rsil w=0.5u l=235u

* STAGE 2
* Short for less gate load on stage 1, wide for the gain that the shorter R1 gives up.
XM2p second_n first_p tail_second vss sg13_lv_nmos w=32u l=0.2u ng=8 ; gm/Id 17 at 109 uA
XM2n second_p first_n tail_second vss sg13_lv_nmos w=32u l=0.2u ng=8
XR2p vdd second_p vss rsil w=0.5u l=224u ; 3.0 kohm, 0.37 V drop at tt, the output CM at ss_hot
XR2n vdd second_n vss rsil w=0.5u l=224u

* NEUTRALIZATION
XCnp first_p second_p cap_cmim w=3.47u l=3.47u ; 18.6 fF, M2 Cgd is 17 to 19.5 fF
XCnn first_n second_n cap_cmim w=3.47u l=3.47u

* FOLLOWERS
* Each follower sits in its own isolated p-well (isolbox: nBuLay under an n-well ring
* on vdd) tied to its source. Without body effect its Vgs is 35 mV lower at ss_hot and
* it loses 0.75 dB instead of 1.6 dB, which buys stage 2 its drop and HD3 at ss_cold.
XMfref ifol ifol vss vss sg13_lv_nmos w=8u l=0.8u ng=1 ; long, so the sinks copy despite their low Vds
XMfp vdd second_p outp outp sg13_lv_nmos w=100u l=0.3u ng=20 ; Vgs against stage 2 pole
XMfn vdd second_n outn outn sg13_lv_nmos w=100u l=0.3u ng=20
XMsp outp ifol vss vss sg13_lv_nmos w=224u l=0.8u ng=28 ; 28 units, 0.56 mA
XMsn outn ifol vss vss sg13_lv_nmos w=224u l=0.8u ng=28

.ends vga_core
