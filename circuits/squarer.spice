.subckt squarer iexp i01 iconst itail idump vdd vss

* TRANSLINEAR LOOP
* Weak-inversion PMOS, each well on its own source. The loop runs up and down through
* top_source and i01, so itail = iexp^2 * Sb*Sd / (Sa*Sc*I01) with Sb*Sd/(Sa*Sc) near 1/8.
* The unit is sixteen 7 um by 0.7 um fingers, half the gate area of 10 um by 1 um at the same
* W/L, which speeds the iexp and square_gate nodes at the bottom of the range. At 0.5 um the
* drain dependence bent the gain curve. Qd and Qb are about one unit each, so the tail device
* stays in weak inversion at the top of the range. At half a unit it compressed the law by
* 10 % between vc = 0 and +0.4 V. Qd is 0.92 of a unit because the kit's devices read the law
* 8 % high at the top.
XQa iexp iexp top_source top_source sg13_lv_pmos w=224u l=0.7u ng=32  ; Sa = 2 units, iexp pin
XQb vss iexp i01 i01 sg13_lv_pmos w=112u l=0.7u ng=16  ; Sb = 1 unit, carries I01 and holds the i01 pin near top_source
XQc square_gate square_gate i01 i01 sg13_lv_pmos w=448u l=0.7u ng=64  ; Sc = 4 units
XQd itail square_gate top_source top_source sg13_lv_pmos w=103.6u l=0.7u ng=16  ; Sd = 0.92 unit, tail output

* LOOP SOURCE
* The gate sits on the iexp pin, one Vsg below the drain, so the device drops far less than
* a diode and the iexp pin stays high enough for the first squarer's output.
* W/L of 40 holds top_source 0.14 V above the core's tail pin at ss_cold and 1.08 V, where
* the tail device was in triode at the top of the range with 20
XPtop top_source iexp vdd vdd sg13_lv_pmos w=28u l=0.7u ng=4

* IEXP COPIES
XQcopy iexp_copy iexp top_source top_source sg13_lv_pmos w=224u l=0.7u ng=32  ; matches XQa
XNcopyc iexp_copy iexp_copy copy_middle vss sg13_lv_nmos w=32u l=1u ng=4  ; self-cascodes hold equal drains
XNcopy copy_middle iexp_copy vss vss sg13_lv_nmos w=5u l=4u ng=1  ; 4 um keeps the copy gate fast at 4.5 uA
XNsquarec square_gate iexp_copy square_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNsquare square_middle iexp_copy vss vss sg13_lv_nmos w=5u l=4u ng=1  ; sinks iexp from the Qc diode
XNsourcec source_gate iexp_copy source_middle vss sg13_lv_nmos w=32u l=1u ng=4
XNsource source_middle iexp_copy vss vss sg13_lv_nmos w=5u l=4u ng=1
* source_gate's pole makes the feed of iexp into i01 trail XNsquare's sink after a gain step,
* and the tail's error from that trail is of the opposite sign to the first squarer's lag, so a
* slower source_gate settles the gain sooner. At 80u/2u the down step settled 40 ns later at
* ss_hot, and at four times the area the gain undershot by 1.7 dB.
XPsource source_gate source_gate vdd vdd sg13_lv_pmos w=112u l=2.8u ng=8  ; twice the area of 80u/2u at the same W/L
XPshared i01 source_gate vdd vdd sg13_lv_pmos w=112u l=2.8u ng=8  ; iexp into the shared source, so Qb keeps I01

* DUMP STEERING
XQdump dump_gate square_gate top_source top_source sg13_lv_pmos w=103.6u l=0.7u ng=16  ; second tail copy
XNconst iconst iconst vss vss sg13_lv_nmos w=8u l=8u ng=1
XNconstcopy dump_gate iconst vss vss sg13_lv_nmos w=8u l=8u ng=1
XPdump dump_gate dump_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=1  ; carries iconst - itail, off above it
XPdumpout idump dump_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=1  ; short, the dump settles with the tail

* WIRE LOADS
Xw1 top_source vss cparasitic c=10f
Xw2 i01 vss cparasitic c=5f
Xw3 square_gate vss cparasitic c=5f
Xw4 iexp_copy vss cparasitic c=3f
Xw5 source_gate vss cparasitic c=3f
Xw6 dump_gate vss cparasitic c=3f
.ends squarer
